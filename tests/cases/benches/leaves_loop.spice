* core blocks for the loop bench: two-pole differential path, common-mode loop with a clocked gain

.subckt pontrim_bias vdd vss iref vcmref vtail vbpc vbnc vb vcmi ibias_dac
riref iref vss 50k
vbias vb vss 0.65
vcmi vcmi vss 0.65
rtail vtail vss 1meg
rbpc vbpc vss 1meg
rbnc vbnc vss 1meg
ribias ibias_dac vss 1meg
.ends

.subckt pontrim_ota vdd vss inp inn outp outn foldp foldn vcmfb vtail vbpc vbnc vcmi cal cal_b short short_b
rfoldp foldp vss 1meg
rfoldn foldn vss 1meg

* differential path
edm1 dm1 vss inp inn {loop_dm_gain}
rdm1 dm1 dm1f 1k
cdm1 dm1f vss {1/(2*3.141592653589793*1e3*loop_dm_pole1)}
edm2 dm2 vss dm1f vss 1
rdm2 dm2 dm2f 1k
cdm2 dm2f vss {1/(2*3.141592653589793*1e3*loop_dm_pole2)}

* common mode falls as vcmfb rises
ecm cm vss vcmi vcmfb {loop_cm_ota_gain}
rcm cm cmf 1k
ccm cmf vss {1/(2*3.141592653589793*1e3*loop_cm_ota_pole)}

eoutp outp vss value={0.55 + v(cmf) + v(dm2f)/2}
eoutn outn vss value={0.55 + v(cmf) - v(dm2f)/2}
.ends

.subckt pontrim_cmfb vdd vss clk outp outn vcmref vb vcmfb
bdrive drive vss v = v(vb) + (v(clk) > v(vdd)/2 ? {loop_cm_gain_high} : {loop_cm_gain_low})*((v(outp) + v(outn))/2 - v(vcmref))
rdrive drive vcmfb 1k
cdrive vcmfb vss {1/(2*3.141592653589793*1e3*loop_cm_pole)}
.ends

.subckt pontrim_dac vdd vss ibias foldp foldn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim7_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b round round_b
ribias ibias vss 1meg
.ends

.subckt pontrim_comp vdd vss inp inn strobe comp
rcomp comp vss 1meg
.ends
