* pontrim with its search logic

.subckt pontrim vdd vss inp inn outp outn iref vcmref clk rst_n chop done trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

xcore vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase pontrim_core

* search logic
ainput [clk rst_n comp chop] [clk_d rst_n_d comp_d chop_d] pontrim_input
asearch [chop_d comp_d rst_n_d clk_d] [chop_phase_d done_d round_d strobe_d short_d cal_d ~trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] pontrim_search
aoutput [chop_phase_d done_d round_d strobe_d short_d cal_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] [chop_phase done round strobe short cal trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] pontrim_output

* trim[7] leaves the wrapper inverted, so it is inverted back on the instance.
* every delay is set because XSPICE defaults them to 1 ns, and the d_cosim delay stands for the flops' clock to output.
.model pontrim_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model pontrim_search d_cosim simulation="$ROOT/build/logic/pontrim_sar_cosim.so" delay=200p
.model pontrim_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

.ends
