.subckt pontrim_dac vdd vss ibias foldp foldn trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim7_b trim6_b trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b round round_b

* reference diode
XMD ibias ibias vdd vdd sg13_lv_pmos w=24u l=8u ng=20 m=1 ; diode, gm/ID 7, 10 uA, 20 fingers against 3 per cell set 16 Iu to 1.5 uA

* msb cells, 16 Iu each
XMU7a x7 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA, 29 um2 for 0.3 % matching at the msb step
XMU7b x7 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU7c x7 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU7d x7 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU7e x7 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU7f x7 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU7g x7 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU7h x7 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU6a x6 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU6b x6 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU6c x6 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU6d x6 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU5a x5 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU5b x5 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA
XMU4 x4 ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell, gm/ID 7, 1.5 uA

* msb steering
XMS7p foldp trim7_b x7 vdd sg13_lv_pmos w=2u l=0.5u ng=2 m=1 ; switch, 12 uA in strong inversion, so its source rises with its overdrive and it stays saturated over the folding node up to ff 1.08 V 85 C, where it cascodes the cells
XMS7n foldn trim7 x7 vdd sg13_lv_pmos w=2u l=0.5u ng=2 m=1 ; switch, 12 uA
XMS6p foldp trim6_b x6 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; switch, 6 uA, same density as XMS7p
XMS6n foldn trim6 x6 vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; switch, 6 uA
XMS5p foldp trim5_b x5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 ; switch, 3 uA
XMS5n foldn trim5 x5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 ; switch, 3 uA
XMS4p foldp trim4_b x4 vdd sg13_lv_pmos w=0.25u l=0.5u ng=1 m=1 ; switch, 1.5 uA
XMS4n foldn trim4 x4 vdd sg13_lv_pmos w=0.25u l=0.5u ng=1 m=1 ; switch, 1.5 uA

* lsb cell and divider
XMUL xl ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; cell feeding the divider, gm/ID 7, 1.5 uA
XML3p foldp trim3_b xl vdd sg13_lv_pmos w=4.8u l=2u ng=16 m=1 ; divider switch, gm/ID 19, 8 Iu, equal 0.3/2 um fingers set the ratios
XML3n foldn trim3 xl vdd sg13_lv_pmos w=4.8u l=2u ng=16 m=1 ; divider switch, gm/ID 19, 8 Iu
XML2p foldp trim2_b xl vdd sg13_lv_pmos w=2.4u l=2u ng=8 m=1 ; divider switch, gm/ID 19, 4 Iu
XML2n foldn trim2 xl vdd sg13_lv_pmos w=2.4u l=2u ng=8 m=1 ; divider switch, gm/ID 19, 4 Iu
XML1p foldp trim1_b xl vdd sg13_lv_pmos w=1.2u l=2u ng=4 m=1 ; divider switch, gm/ID 19, 2 Iu
XML1n foldn trim1 xl vdd sg13_lv_pmos w=1.2u l=2u ng=4 m=1 ; divider switch, gm/ID 19, 2 Iu
XML0p foldp trim0_b xl vdd sg13_lv_pmos w=0.6u l=2u ng=2 m=1 ; divider switch, gm/ID 19, 1 Iu
XML0n foldn trim0 xl vdd sg13_lv_pmos w=0.6u l=2u ng=2 m=1 ; divider switch, gm/ID 19, 1 Iu

* half-step cell
* The last unit is split in two halves so every divider branch ends on a folding node and the
* ratios hold even in triode. With round low one half goes to each side, which cancels differentially.
XMHp foldp round xl vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1 ; half unit, gm/ID 19, on with round low
XMHn foldn round_b xl vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1 ; half unit, gm/ID 19, on with round high
XMHk foldn vss xl vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1 ; half unit, gm/ID 19, always on

* common-mode sinks, 128 Iu each
XMR vbn ibias vdd vdd sg13_lv_pmos w=3.6u l=8u ng=3 m=1 ; sink bias cell, gm/ID 7, 1.5 uA
XMK vbn vbn vss vss sg13_lv_nmos w=2.4u l=8u ng=2 m=1 ; sink diode, gm/ID 10.4, 1.5 uA, ratio 8.3 makes up for its higher vds
XMKp foldp vbn vss vss sg13_lv_nmos w=20u l=8u ng=16 m=1 ; sink, gm/ID 10.5, 12 uA, 0.2 V of drain headroom sets gm/ID, L 8 um for flicker
XMKn foldn vbn vss vss sg13_lv_nmos w=20u l=8u ng=16 m=1 ; sink, gm/ID 10.5, 12 uA

.ends
