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
btrim7 trim7 0 v={vdd*((1-min(max(v(code)-floor(v(code)+1e-6),0),1))*(floor(floor(v(code)+1e-6)/128) - 2*floor(floor(v(code)+1e-6)/256)) + min(max(v(code)-floor(v(code)+1e-6),0),1)*(floor((floor(v(code)+1e-6)+1)/128) - 2*floor((floor(v(code)+1e-6)+1)/256)))}
btrim6 trim6 0 v={vdd*((1-min(max(v(code)-floor(v(code)+1e-6),0),1))*(floor(floor(v(code)+1e-6)/64) - 2*floor(floor(v(code)+1e-6)/128)) + min(max(v(code)-floor(v(code)+1e-6),0),1)*(floor((floor(v(code)+1e-6)+1)/64) - 2*floor((floor(v(code)+1e-6)+1)/128)))}
btrim5 trim5 0 v={vdd*((1-min(max(v(code)-floor(v(code)+1e-6),0),1))*(floor(floor(v(code)+1e-6)/32) - 2*floor(floor(v(code)+1e-6)/64)) + min(max(v(code)-floor(v(code)+1e-6),0),1)*(floor((floor(v(code)+1e-6)+1)/32) - 2*floor((floor(v(code)+1e-6)+1)/64)))}
btrim4 trim4 0 v={vdd*((1-min(max(v(code)-floor(v(code)+1e-6),0),1))*(floor(floor(v(code)+1e-6)/16) - 2*floor(floor(v(code)+1e-6)/32)) + min(max(v(code)-floor(v(code)+1e-6),0),1)*(floor((floor(v(code)+1e-6)+1)/16) - 2*floor((floor(v(code)+1e-6)+1)/32)))}
btrim3 trim3 0 v={vdd*((1-min(max(v(code)-floor(v(code)+1e-6),0),1))*(floor(floor(v(code)+1e-6)/8) - 2*floor(floor(v(code)+1e-6)/16)) + min(max(v(code)-floor(v(code)+1e-6),0),1)*(floor((floor(v(code)+1e-6)+1)/8) - 2*floor((floor(v(code)+1e-6)+1)/16)))}
btrim2 trim2 0 v={vdd*((1-min(max(v(code)-floor(v(code)+1e-6),0),1))*(floor(floor(v(code)+1e-6)/4) - 2*floor(floor(v(code)+1e-6)/8)) + min(max(v(code)-floor(v(code)+1e-6),0),1)*(floor((floor(v(code)+1e-6)+1)/4) - 2*floor((floor(v(code)+1e-6)+1)/8)))}
btrim1 trim1 0 v={vdd*((1-min(max(v(code)-floor(v(code)+1e-6),0),1))*(floor(floor(v(code)+1e-6)/2) - 2*floor(floor(v(code)+1e-6)/4)) + min(max(v(code)-floor(v(code)+1e-6),0),1)*(floor((floor(v(code)+1e-6)+1)/2) - 2*floor((floor(v(code)+1e-6)+1)/4)))}
btrim0 trim0 0 v={vdd*((1-min(max(v(code)-floor(v(code)+1e-6),0),1))*(floor(floor(v(code)+1e-6)/1) - 2*floor(floor(v(code)+1e-6)/2)) + min(max(v(code)-floor(v(code)+1e-6),0),1)*(floor((floor(v(code)+1e-6)+1)/1) - 2*floor((floor(v(code)+1e-6)+1)/2)))}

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
