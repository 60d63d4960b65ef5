* supplies and references, ramped up from zero at power-up
vdd vdd 0 pwl(0 0 1u {vdd})
iref 0 iref pwl(0 0 1u 10u)
vcmref_source vcmref_s 0 pwl(0 0 1u 0.55)
rcmref vcmref_s vcmref 1k
ehalf half 0 vdd 0 0.5

* clock with real edges, rising at 0.5 us + k us
vclk clk_s 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_s clk 100

xdut vdd 0 inp inn outp outn iref vcmref clk rst_n chop done trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 pontrim
cloadp outp 0 1p
cloadn outn 0 1p
cdone done 0 5f
ctrim7 trim7 0 5f
ctrim6 trim6 0 5f
ctrim5 trim5 0 5f
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f

* inputs through the front end's source resistance, servo or fixed difference set by the bench
rsourcep inp_source inp 1k
rsourcen inn_source inn 1k
einp inp_source incm value={v(servo)/2}
einn inn_source incm value={-v(servo)/2}
