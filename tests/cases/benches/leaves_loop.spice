* core blocks for the loop bench: a transconductor whose outputs carry the inputs' capacitance in closed loop,
* a common-mode loop with a clocked gain, and a follower whose feedback input loads its output

.subckt pontrim_bias vdd vss iref vcmref vtail vbpc vbnc vtailref vcmi ibias_dac
riref iref vss 50k
rtailref vtailref vss 1meg
vcmi vcmi vss 0.65
rtail vtail vss 1meg
rbpc vbpc vss 1meg
rbnc vbnc vss 1meg
ribias ibias_dac vss 1meg
.ends

.subckt pontrim_ota vdd vss inp inn outp outn foldp foldn vcmfb vtail vbpc vbnc vcmi cal cal_b short short_b ms ms_b mx mx_b ds dx ts_b tx_b
rfoldp foldp vss 1meg
rfoldn foldn vss 1meg
cinp inp vss {loop_cin}
cinn inn vss {loop_cin}

* differential path, two poles ahead of the transconductance
edm dm vss inp inn 1
rdm dm dmf 1k
cdm dmf vss {1/(2*3.141592653589793*1e3*loop_dm_pole2)}
edm2 dm2 vss dmf vss 1
rdm2 dm2 dm2f 1k
cdm2 dm2f vss {1/(2*3.141592653589793*1e3*loop_dm_pole3)}
gdmp common outp dm2f vss {loop_gm/2}
gdmn outn common dm2f vss {loop_gm/2}

* common mode falls as vcmfb rises
ecm cm vss vcmfb vcmi 1
rcm cm cmf 1k
ccm cmf vss {1/(2*3.141592653589793*1e3*loop_cm_ota_pole)}
gcmp outp common cmf vss {loop_gcm}
gcmn outn common cmf vss {loop_gcm}

vcommon common vss 0.55
rp outp common {loop_rout}
rn outn common {loop_rout}
cp outp vss {loop_cout}
cn outn vss {loop_cout}
.ends

.subckt pontrim_cmfb vdd vss clk outp outn vcmref vb vcmfb
csensep outp vss {loop_csense}
csensen outn vss {loop_csense}
bdrive drive vss v = 0.65 + (v(clk) > v(vdd)/2 ? {loop_cm_gain_high} : {loop_cm_gain_low})*((v(outp) + v(outn))/2 - v(vcmref))
rdrive drive vcmfb 1k
cdrive vcmfb vss {1/(2*3.141592653589793*1e3*loop_cm_pole)}
.ends

* the follower's output carries its feedback input's capacitance once the loop is closed
.subckt pontrim_cmref vdd vss vcmfb fb vb vtail
rtail vtail vss 1meg
cfb fb vss {ref_cin}
eref error vss vcmfb fb 1
rref error errorf 1k
cref errorf vss {1/(2*3.141592653589793*1e3*ref_pole2)}
eref2 error2 vss errorf vss 1
rref2 error2 error2f 1k
cref2 error2f vss {1/(2*3.141592653589793*1e3*ref_pole3)}
gref vss vb error2f vss {ref_gm}
rout vb vss {ref_rout}
cout vb vss {ref_cout}
.ends

.subckt pontrim_dac vdd vss ibias foldp foldn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim7_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b round round_b
ribias ibias vss 1meg
.ends

.subckt pontrim_comp vdd vss inp inn strobe comp
rcomp comp vss 1meg
.ends

* chopper drives, which the stand-in ota does not use
.subckt pontrim_chop vdd vss phase phase_b cal ms ms_b mx mx_b ds dx ts_b tx_b
rms ms vss 1meg
rmx mx vss 1meg
.ends
