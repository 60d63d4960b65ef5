* supplies and references
vdd vdd 0 {vdd}
biref 0 iref i = 10u*tanh((v(vdd) - v(iref))/0.05)
vcmref_source vcmref_s 0 0.55
rcmref vcmref_s vcmref 1k

* controls
vclk clk 0 0
vcal cal 0 0
vshort short 0 0
vstrobe strobe 0 0
vround round 0 0
vphase chop_phase 0 0
* trim code as bits. At a whole code each bit is that code's bit. Between two codes each bit moves
* in a straight line from the lower code's level to the upper's, so a dc sweep of vcode in fractions
* of a code turns the steering switches over a little at a time, and newton starts each point near it
* trim_bit(n, w) is bit w (a power of two) of the whole code n, and trim_level(c, w) moves from the
* bit of the whole code below c to the bit of the code above, in proportion to the fraction of c
.func trim_bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func code_floor(c) {floor(c + 1e-6)}
.func code_frac(c) {min(max(c - code_floor(c), 0), 1)}
.func trim_level(c, w) {(1 - code_frac(c))*trim_bit(code_floor(c), w) + code_frac(c)*trim_bit(code_floor(c) + 1, w)}
btrim7 trim7 0 v={vdd*trim_level(v(code), 128)}
btrim6 trim6 0 v={vdd*trim_level(v(code), 64)}
btrim5 trim5 0 v={vdd*trim_level(v(code), 32)}
btrim4 trim4 0 v={vdd*trim_level(v(code), 16)}
btrim3 trim3 0 v={vdd*trim_level(v(code), 8)}
btrim2 trim2 0 v={vdd*trim_level(v(code), 4)}
btrim1 trim1 0 v={vdd*trim_level(v(code), 2)}
btrim0 trim0 0 v={vdd*trim_level(v(code), 1)}

xdut vdd 0 inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase pontrim_core
cloadp outp 0 1p
cloadn outn 0 1p
xcompload comp_buffered comp vdd 0 sg13g2_buf_1

* common-mode servo into vcmfb, open above a few mHz
ecmservo cmservo 0 value={min(max(v(xdut.vb) + 100*((v(outp)+v(outn))/2 - 0.55), 0.2), {vdd})}
lcmservo cmservo xdut.vcmfb 1G

* differential servo into the inputs, open above a few mHz
edmservo dmservo 0 value={min(max(-1000*(v(outp)-v(outn)), -0.1), 0.1)}
ldmservo dmservo dmheld 1G
cdmservo dmheld 0 1
