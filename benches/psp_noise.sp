PSP 103 drain noise of sg13_lv_nmos and sg13_lv_pmos against the listed contributions and the op outputs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

* nmos, drain current sensed in vdn
xm1 dn gn 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
vdn dn 0 0.6
vgn gn 0 dc 0.3 ac 1
hn outn 0 vdn 1

* pmos, source at ground and drain at -0.6 V
xm2 dp gp 0 0 sg13_lv_pmos w=10u l=1u ng=1 m=1
vdp dp 0 -0.6
vgp gp 0 dc -0.3 ac 1
hp outp 0 vdp 1

* nmos with the edge transistor switched on below, so both flicker sources carry noise
xm3 de ge 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
vde de 0 0.6
vge ge 0 dc 0.3 ac 1
he oute 0 vde 1

.control
* the kit sets swedge=0, so the edge flicker source is silent in xm1 and xm2
altermod @xm3:sg13g2_lv_nmos_psp[swedge]=1
altermod @xm3:sg13g2_lv_nmos_psp[nfaedgelw]=8e30

* gate voltages for 10 uA
dc vgn 0.1 0.7 0.0005
if $sim_status ne 0
  echo "Error: dc sweep failed"
  quit 1
end
meas dc vgs_n find v(gn) when i(vdn)=-10u
alter vgn dc = $&vgs_n
dc vgp -0.1 -0.9 -0.0005
if $sim_status ne 0
  echo "Error: dc sweep failed"
  quit 1
end
meas dc vgs_p find v(gp) when i(vdp)=10u
alter vgp dc = $&vgs_p
dc vge 0.1 0.7 0.0005
if $sim_status ne 0
  echo "Error: dc sweep failed"
  quit 1
end
meas dc vgs_e find v(ge) when i(vde)=-10u
alter vge dc = $&vgs_e

op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
print i(vdn) i(vdp) i(vde)

set devices = ( n.xm1.nsg13_lv_nmos n.xm2.nsg13_lv_pmos n.xm3.nsg13_lv_nmos )
set outputs = ( outn outp oute )
set gates = ( vgn vgp vge )
foreach index 1 2 3
  set inst = $devices[$index]
  set output = $outputs[$index]
  set gate = $gates[$index]
  noise v($output) $gate dec 1 1k 100k 1
  if $sim_status ne 0
    echo "Error: noise analysis failed"
    quit 1
  end
  setplot previous
  echo
  echo "device $inst"
  print all

  * both flicker sources are named flicker, and only the bulk one can be read by name
  let total = onoise_spectrum^2
  let device = onoise_{$inst}^2
  let named = onoise_{$inst}_flicker^2
  foreach source ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
    let named = named + onoise_{$inst}_{$source}^2
  end
  let edge = device - named

  let gm = @{$inst}[gm]
  let sid = @{$inst}[sid]
  let sfl = @{$inst}[sfl]
  let sfledge = @{$inst}[sfledge]
  let gamma = sid / (4 * boltz * 300.15 * gm)
  let expected = sid + (sfl + sfledge) / frequency
  let expected_edge = sfledge / frequency
  let device_ratio = device / total
  let expected_ratio = expected / total
  print gm sid sfl sfledge gamma
  print frequency total device expected device_ratio expected_ratio
  print frequency edge expected_edge
end
.endc
.end
