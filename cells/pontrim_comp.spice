.subckt pontrim_comp vdd vss inp inn strobe comp
* input pair and tail
XM1 fallp inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1 ; nmos because at 1.08 V a pmos pair keeps 0.38 V of VSG at the 0.70 V end and passes 35x less current than nmos at 0.40 V, gm/ID 7 (tt, 0.55 V) to 17 (ss 0 C, 0.40 V), 100 to 11 uA at the start of evaluation, WL 2 um2 for 4 mV pair sigma
XM2 falln inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1 ; matched to XM1
XM0 tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; clocked tail, switch only, about 110 uA peak at tt

* regenerative latch
XM3 latp latn fallp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; cross-coupled, small for fast regeneration, its offset is divided by the pair's gain
XM4 latn latp falln vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; matched to XM3
XM5 latp latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; cross-coupled, restores the loser to vdd
XM6 latn latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; matched to XM5

* precharge
XM7 latp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; recharges latp in 0.2 ns at ss 0 C
XM8 latn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; matched to XM7
XM9 fallp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; clears the pair drains so no charge carries over to the next decision
XM10 falln strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; matched to XM9

* output buffers
XM11 setp latp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; weak pmos lowers the threshold so the loser's dip never sets the latch
XM12 setp latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; the buffers load latp and latn equally whatever the stored decision
XM13 setn latn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; matched to XM11
XM14 setn latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; matched to XM12

* nor sr latch
XM15 stackp setn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic, drives one sg13g2_buf_1
XM16 comp compb stackp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM17 comp setn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM18 comp compb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM19 stackn setp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM20 compb comp stackn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM21 compb setp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XM22 compb comp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
.ends
