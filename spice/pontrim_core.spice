.subckt pontrim_drivers vdd vss clk cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 comp_i clk_i cal_i cal_ib short_i short_ib strobe_i round_i round_ib trim7_i trim6_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i trim7_ib trim6_ib trim5_ib trim4_ib trim3_ib trim2_ib trim1_ib trim0_ib comp chop_phase chop_phase_i
xbclk clk_i clk vdd vss sg13g2_buf_1
xbstrobe strobe_i strobe vdd vss sg13g2_buf_1
xbcomp comp comp_i vdd vss sg13g2_buf_1
xbcal cal_i cal vdd vss sg13g2_buf_1
xical cal_ib cal_i vdd vss sg13g2_inv_1
xbshort short_i short vdd vss sg13g2_buf_1
xishort short_ib short_i vdd vss sg13g2_inv_1
xbround round_i round vdd vss sg13g2_buf_1
xiround round_ib round_i vdd vss sg13g2_inv_1
xbtrim7 trim7_i trim7 vdd vss sg13g2_buf_1
xitrim7 trim7_ib trim7_i vdd vss sg13g2_inv_1
xbtrim6 trim6_i trim6 vdd vss sg13g2_buf_1
xitrim6 trim6_ib trim6_i vdd vss sg13g2_inv_1
xbtrim5 trim5_i trim5 vdd vss sg13g2_buf_1
xitrim5 trim5_ib trim5_i vdd vss sg13g2_inv_1
xbtrim4 trim4_i trim4 vdd vss sg13g2_buf_1
xitrim4 trim4_ib trim4_i vdd vss sg13g2_inv_1
xbtrim3 trim3_i trim3 vdd vss sg13g2_buf_1
xitrim3 trim3_ib trim3_i vdd vss sg13g2_inv_1
xbtrim2 trim2_i trim2 vdd vss sg13g2_buf_1
xitrim2 trim2_ib trim2_i vdd vss sg13g2_inv_1
xbtrim1 trim1_i trim1 vdd vss sg13g2_buf_1
xitrim1 trim1_ib trim1_i vdd vss sg13g2_inv_1
xbtrim0 trim0_i trim0 vdd vss sg13g2_buf_1
xitrim0 trim0_ib trim0_i vdd vss sg13g2_inv_1
xbphase chop_phase_i chop_phase vdd vss sg13g2_buf_1
.ends

.subckt pontrim_core vdd vss inp inn outp outn iref vcmref clk comp cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop_phase
xbias vdd vss iref vcmref vtail vbpc vbnc vtailref vcmi ibias_dac pontrim_bias
xcmref vdd vss vcmfb vb vb vtailref pontrim_cmref
xota vdd vss inp inn outp outn foldp foldn vcmfb vtail vbpc vbnc vcmi cal_i cal_ib short_i short_ib ms ms_b mx mx_b ds dx ts_b tx_b pontrim_ota
xchop vdd vss chop_phase_i cal_i ms ms_b mx mx_b ds dx ts_b tx_b pontrim_chop
xcmfb vdd vss clk_i outp outn vcmref vb vcmfb pontrim_cmfb
xdac vdd vss ibias_dac foldp foldn trim7_i trim6_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i trim7_ib trim6_ib trim5_ib trim4_ib trim3_ib trim2_ib trim1_ib trim0_ib round_i round_ib pontrim_dac
xcomp vdd vss outp outn strobe_i comp_i pontrim_comp
xdrivers vdd vss clk cal short strobe round trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 comp_i clk_i cal_i cal_ib short_i short_ib strobe_i round_i round_ib trim7_i trim6_i trim5_i trim4_i trim3_i trim2_i trim1_i trim0_i trim7_ib trim6_ib trim5_ib trim4_ib trim3_ib trim2_ib trim1_ib trim0_ib comp chop_phase chop_phase_i pontrim_drivers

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
