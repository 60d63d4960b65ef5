pontrim op: saturation margin of the analog blocks at midscale
.include ../spice/pontrim_core.spice
.include fixture_core.spice
vcode code 0 128

vincm incm 0 0.35
einp inp_servo incm value={v(dmheld)/2}
einn inn_servo incm value={-v(dmheld)/2}
rsourcep inp_servo inp 1k
rsourcen inn_servo inn 1k

* The drawn ota runs from its extracted netlist, whose devices are renumbered, so its devices are read
* from a copy of its schematic whose every net is held at the drawn net's voltage by an ideal buffer.
.include ../build/op/pontrim_ota_copy.spice
xotacopy copy_vdd 0 copy_inp copy_inn copy_outp copy_outn copy_foldp copy_foldn copy_vcmfb copy_vtail
+ copy_vbpc copy_vbnc copy_vcmi copy_cal copy_cal_b copy_short copy_short_b
+ copy_ms copy_ms_b copy_mx copy_mx_b copy_ds copy_dx copy_ts_b copy_tx_b
+ copy_gp copy_gn copy_tail copy_mirp copy_mirn copy_topp copy_topn copy_csp copy_csn copy_tsp copy_tsn pontrim_ota_copy
ecopy_vdd copy_vdd 0 vdd 0 1
ecopy_inp copy_inp 0 inp 0 1
ecopy_inn copy_inn 0 inn 0 1
ecopy_outp copy_outp 0 outp 0 1
ecopy_outn copy_outn 0 outn 0 1
ecopy_foldp copy_foldp 0 xdut.foldp 0 1
ecopy_foldn copy_foldn 0 xdut.foldn 0 1
ecopy_vcmfb copy_vcmfb 0 xdut.vcmfb 0 1
ecopy_vtail copy_vtail 0 xdut.vtail 0 1
ecopy_vbpc copy_vbpc 0 xdut.vbpc 0 1
ecopy_vbnc copy_vbnc 0 xdut.vbnc 0 1
ecopy_vcmi copy_vcmi 0 xdut.vcmi 0 1
ecopy_cal copy_cal 0 xdut.cal_i 0 1
ecopy_cal_b copy_cal_b 0 xdut.cal_ib 0 1
ecopy_short copy_short 0 xdut.short_i 0 1
ecopy_short_b copy_short_b 0 xdut.short_ib 0 1
ecopy_ms copy_ms 0 xdut.ms 0 1
ecopy_ms_b copy_ms_b 0 xdut.ms_b 0 1
ecopy_mx copy_mx 0 xdut.mx 0 1
ecopy_mx_b copy_mx_b 0 xdut.mx_b 0 1
ecopy_ds copy_ds 0 xdut.ds 0 1
ecopy_dx copy_dx 0 xdut.dx 0 1
ecopy_ts_b copy_ts_b 0 xdut.ts_b 0 1
ecopy_tx_b copy_tx_b 0 xdut.tx_b 0 1
ecopy_gp copy_gp 0 xdut.xota.gp 0 1
ecopy_gn copy_gn 0 xdut.xota.gn 0 1
ecopy_tail copy_tail 0 xdut.xota.tail 0 1
ecopy_mirp copy_mirp 0 xdut.xota.mirp 0 1
ecopy_mirn copy_mirn 0 xdut.xota.mirn 0 1
ecopy_topp copy_topp 0 xdut.xota.topp 0 1
ecopy_topn copy_topn 0 xdut.xota.topn 0 1
ecopy_csp copy_csp 0 xdut.xota.csp 0 1
ecopy_csn copy_csn 0 xdut.xota.csn 0 1
ecopy_tsp copy_tsp 0 xdut.xota.tsp 0 1
ecopy_tsn copy_tsn 0 xdut.xota.tsn 0 1

.nodeset v(outp)=0.55 v(outn)=0.55 v(xdut.vcmfb)=0.65 v(cmservo)=0.65
.control
* devices meant to be saturated, as block (its instance in pontrim_core without the x), polarity and instance
* The dac lists the msb switches that are on at code 128, since they cascode the cells. The divider's
* switches set the lsb ratios by width alone and may run in triode, so they are left out.
* The comparator, the cmfb's switches and the ota's series, shunt and output-short gates are left out.
set blocks = ( ota bias dac cmref )
set paths = ( xotacopy xdut.xbias xdut.xdac xdut.xcmref )
set saturated = (
+ ota p xm0  ota p xm1a  ota p xm1b  ota p xm2a  ota p xm2b  ota p xm6p  ota p xm6n  ota p xm7p  ota p xm7n
+ ota n xm3a  ota n xm3b  ota n xm4a  ota n xm4b  ota n xm5p  ota n xm5n
+ bias n xb1  bias n xb2  bias p xb3  bias n xb4  bias p xb5  bias p xb6  bias n xb7  bias n xb9  bias n xf1  bias p xf5
+ dac p xmd  dac p xmu7a  dac p xmu7b  dac p xmu7c  dac p xmu7d  dac p xmu7e  dac p xmu7f  dac p xmu7g  dac p xmu7h
+ dac p xmu6a  dac p xmu6b  dac p xmu6c  dac p xmu6d  dac p xmu5a  dac p xmu5b  dac p xmu4  dac p xmul  dac p xmr
+ dac p xms7p  dac p xms6n  dac p xms5n  dac p xms4n
+ dac n xmk  dac n xmkp  dac n xmkn
+ cmref p xm0  cmref p xm1  cmref p xm2  cmref n xm3  cmref n xm4 )

op
if $sim_status ne 0
  echo "Error: operating point failed"
  quit 1
end
let servo_cm_mv = 1000*(v(xdut.vcmfb) - v(xdut.vb))
let servo_dm_uv = 1e6*v(dmheld)
let out_cm_mv = 1000*(v(outp)+v(outn))/2
echo "servo_cm_mv = $&servo_cm_mv"
echo "servo_dm_uv = $&servo_dm_uv"
echo "out_cm_mv = $&out_cm_mv"

let supply = v(vdd)
setplot const
let supply = op1.supply

* every margin in the straight chop state, and again in the crossed one
foreach state straight crossed
  set suffix = ""
  strcmp other $state crossed
  if $other = 0
    set suffix = "_crossed"
    alter vphase dc = $&supply
    op
    if $sim_status ne 0
      echo "Error: operating point failed"
      quit 1
    end
  end

  * PSP reports vds and vdss in the channel's own sign, positive for a pmos in saturation, and
  * vds is taken from source to drain when the device runs reversed, which sdint marks with -1.
  let block_index = 0
  foreach block $blocks
    let block_index = block_index + 1
    set position = "$&block_index"
    set path = $paths[$position]
    let sat_mv = 1e9
    let count = 0
    let missing = 0
    set worst = none
    let index = 1
    while index < $#saturated
      set position = "$&index"
      strcmp other $block $saturated[$position]
      let index = index + 1
      set position = "$&index"
      set polarity = $saturated[$position]
      let index = index + 1
      set position = "$&index"
      set device = $saturated[$position]
      let index = index + 1
      if $other = 0
        * a device that is not there leaves the 1e30 in place
        let vds = 1e30
        let vdsat = 1e30
        let vds = 1000*@n.{$path}.{$device}.nsg13_lv_{$polarity}mos[sdint]*@n.{$path}.{$device}.nsg13_lv_{$polarity}mos[vds]
        let vdsat = 1000*@n.{$path}.{$device}.nsg13_lv_{$polarity}mos[vdss]
        if vds + vdsat < 1e29
          let margin = vds - vdsat
          echo "$block $device: vds $&vds mV, vdsat $&vdsat mV, margin $&margin mV"
          let count = count + 1
          if margin < sat_mv
            let sat_mv = margin
            set worst = $device
          end
        else
          echo "$block $device: not found"
          let missing = missing + 1
        end
      end
    end

    * a block with a device missing or none at all prints no figure
    if (count > 0) & (missing = 0)
      echo "worst of $block: $worst"
      echo "{$block}_sat{$suffix}_mv = $&sat_mv"
    end
  end
end
shell grep -h "sch_path" cells.spice
.endc
.end
