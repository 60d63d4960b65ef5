.subckt pontrim_drivers vdd vss clk cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 comp_i clk_i cal_i cal_ib short_i short_ib strobe_i round_i round_ib trim7_i trim6_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i trim7_ib trim6_ib trim5_ib trim4_ib trim3_ib trim2_ib trim1_ib trim0_ib comp chop_phase chop_phase_i chop_phase_ib
xbclk clk_i clk vdd vss sg13g2_buf_1
xbstrobe strobe_i strobe vdd vss sg13g2_buf_1
xbcomp comp comp_i vdd vss sg13g2_buf_1

* each control that needs both polarities passes two inverters, two devices fewer than a buffer and an
* inverter, since every device of the core costs each transient its share of the solve
xical cal_ib cal vdd vss sg13g2_inv_1
xrcal cal_i cal_ib vdd vss sg13g2_inv_1
xishort short_ib short vdd vss sg13g2_inv_1
xrshort short_i short_ib vdd vss sg13g2_inv_1
xiround round_ib round vdd vss sg13g2_inv_1
xrround round_i round_ib vdd vss sg13g2_inv_1
xitrim7 trim7_ib trim7 vdd vss sg13g2_inv_1
xrtrim7 trim7_i trim7_ib vdd vss sg13g2_inv_1
xitrim6 trim6_ib trim6 vdd vss sg13g2_inv_1
xrtrim6 trim6_i trim6_ib vdd vss sg13g2_inv_1
xitrim5 trim5_ib trim5 vdd vss sg13g2_inv_1
xrtrim5 trim5_i trim5_ib vdd vss sg13g2_inv_1
xitrim4 trim4_ib trim4 vdd vss sg13g2_inv_1
xrtrim4 trim4_i trim4_ib vdd vss sg13g2_inv_1
xitrim3 trim3_ib trim3 vdd vss sg13g2_inv_1
xrtrim3 trim3_i trim3_ib vdd vss sg13g2_inv_1
xitrim2 trim2_ib trim2 vdd vss sg13g2_inv_1
xrtrim2 trim2_i trim2_ib vdd vss sg13g2_inv_1
xitrim1 trim1_ib trim1 vdd vss sg13g2_inv_1
xrtrim1 trim1_i trim1_ib vdd vss sg13g2_inv_1
xitrim0 trim0_ib trim0 vdd vss sg13g2_inv_1
xrtrim0 trim0_i trim0_ib vdd vss sg13g2_inv_1
xiphase chop_phase_ib chop_phase vdd vss sg13g2_inv_1
xrphase chop_phase_i chop_phase_ib vdd vss sg13g2_inv_1
.ends

.subckt pontrim_core vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase
xbias vdd vss iref vcmref vtail vbpc vbnc vtailref vcmi ibias_dac pontrim_bias
xcmref vdd vss vcmfb vb vb vtailref pontrim_cmref
xota vdd vss inp inn outp outn foldp foldn vcmfb vtail vbpc vbnc vcmi cal_i cal_ib short_i short_ib ms ms_b mx mx_b ds dx ts_b tx_b pontrim_ota
xchop vdd vss chop_phase_i chop_phase_ib cal_i ms ms_b mx mx_b ds dx ts_b tx_b pontrim_chop
xcmfb vdd vss clk_i outp outn vcmref vb vcmfb pontrim_cmfb
xdac vdd vss ibias_dac foldp foldn trim7_i trim6_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i trim7_ib trim6_ib trim5_ib trim4_ib trim3_ib trim2_ib trim1_ib trim0_ib round_i round_ib pontrim_dac
xcomp vdd vss outp outn strobe_i comp_i pontrim_comp
xdrivers vdd vss clk cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 comp_i clk_i cal_i cal_ib short_i short_ib strobe_i round_i round_ib trim7_i trim6_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i trim7_ib trim6_ib trim5_ib trim4_ib trim3_ib trim2_ib trim1_ib trim0_ib comp chop_phase chop_phase_i chop_phase_ib pontrim_drivers

* routes between the blocks, estimated
xwfoldp foldp vss cparasitic C=10f ; folding node runs to the dac
xwfoldn foldn vss cparasitic C=10f
xwoutp outp vss cparasitic C=15f ; output runs to cmfb and comparator
xwoutn outn vss cparasitic C=15f
xwcmfb vcmfb vss cparasitic C=15f ; cmfb to the top sources and the follower
xwms ms vss cparasitic C=5f ; chopper drives from the phase leaf to the ota
xwmsb ms_b vss cparasitic C=5f
xwmx mx vss cparasitic C=5f
xwmxb mx_b vss cparasitic C=5f
xwds ds vss cparasitic C=5f
xwdx dx vss cparasitic C=5f
xwts ts_b vss cparasitic C=5f
xwtx tx_b vss cparasitic C=5f
.ends
