ISECOP charge injection of a memory cell's gate switch, with and without its dummy

.param vdd=3.3 vload=1.5 dummy=1

* reltol 1e-5 and a 10 ns step limit, tighter than in the other benches,
* because the held gate moves by well under 1 mV and reltol 1e-4 allows 0.1 mV
* on it.
.option method=gear reltol=1e-5 rshunt=1e12

* cell under test
.include spice/memory_cell.spice
Xcell VDDA 0 VBP BUS_CELL OUT_CELL PG PG_N PB PB_N PO PO_N memory_cell
VBUS BUS BUS_CELL 0
VOUT OUT OUT_CELL 0

* supply
VDDA VDDA 0 {vdd}

* VBP from the reference's core pMOS, fed with the core current
* gmid pmos L=70.0 table, gm/ID 7, as XMP8 of spice/reference.spice
IBP VBP 0 1u
XMBP VBP VBP VDDA VDDA sg13_hv_pmos w=70u l=70u ng=70
XWVBP VBP 0 cparasitic c=50f

* master at BUS, least output resistance and most capacitance as in tb/bank.sp
.param imaster=1u rbus=58e9 cbus=4.96f
IMASTER VDDA BUS {imaster}
RMASTER VDDA BUS {rbus}
XCMASTER BUS 0 cparasitic c={cbus}

* bus keeper, on whenever the cell leaves BUS
* switch table, nmos L 0.6
XKS BUS PARK KD 0 sg13_hv_nmos w=1u l=0.6u
* gmid nmos L=7.5 table, gm/ID 4.8 at 1 uA, as the memory device
XKD KD KD 0 0 sg13_hv_nmos w=1u l=7.5u

* phase lines
* The sample starts in the phase generator's order (PB closes, PG_N falls, PG
* rises) and lasts one slot. At its end PG falls, PG_N rises 2 ns after PG has
* fallen, PB and PB_N open 5 ns after that and PO and PO_N close 10 ns later.
* dummy=0 holds the dummy's gate at VSS throughout.
.param start=100n slot=10u edge=1n
.param close_bus={start+2n} close_gate={start+6n} stop={start+slot}
.param dummy_on={stop+edge+2n} open_bus={dummy_on+edge+5n} close_out={open_bus+edge+10n}
VPARK PARK_S 0 PWL(0 {vdd} {start} {vdd} {start+edge} 0 {open_bus+edge+1n} 0 {open_bus+2*edge+1n} {vdd})
VPB PB_S 0 PWL(0 0 {close_bus} 0 {close_bus+edge} {vdd} {open_bus} {vdd} {open_bus+edge} 0)
VPB_N PB_N_S 0 PWL(0 {vdd} {close_bus} {vdd} {close_bus+edge} 0 {open_bus} 0 {open_bus+edge} {vdd})
VPG_N PG_N_S 0 PWL(0 {dummy*vdd} {close_bus+edge+1n} {dummy*vdd} {close_bus+2*edge+1n} 0 {dummy_on} 0 {dummy_on+edge} {dummy*vdd})
VPG PG_S 0 PWL(0 0 {close_gate} 0 {close_gate+edge} {vdd} {stop} {vdd} {stop+edge} 0)
VPO PO_S 0 PWL(0 0 {close_out} 0 {close_out+edge} {vdd})
VPO_N PO_N_S 0 PWL(0 {vdd} {close_out} {vdd} {close_out+edge} 0)

* generator output resistance and wire load on every line
RPG PG_S PG 1k
XWPG PG 0 cparasitic c=20f
RPG_N PG_N_S PG_N 1k
XWPG_N PG_N 0 cparasitic c=20f
RPB PB_S PB 1k
XWPB PB 0 cparasitic c=20f
RPB_N PB_N_S PB_N 1k
XWPB_N PB_N 0 cparasitic c=20f
RPO PO_S PO 1k
XWPO PO 0 cparasitic c=20f
RPO_N PO_N_S PO_N 1k
XWPO_N PO_N 0 cparasitic c=20f
RPARK PARK_S PARK 1k
XWPARK PARK 0 cparasitic c=20f

* load
RL OUT L 10k
CL OUT 0 1p
VL L 0 {vload}

* discharged cell, as after power-up
.ic v(xcell.g)=0 v(xcell.x)=0 v(xcell.d)=0

.control
save vbus#branch vout#branch v(xcell.g) v(pg_s) v(pb_s) v(po_s) v(vdda)

foreach dummy 1 0
  alterparam dummy=$dummy
  reset
  tran 1n 50.2u 0 10n
  let half = v(vdda)[0] / 2

  * edges from the sources, at half swing
  meas tran t_stop when v(pg_s)=$&half fall=1
  meas tran t_open when v(pb_s)=$&half fall=1
  meas tran t_drive when v(po_s)=$&half rise=1
  let t_sample = t_stop - 20e-9
  let t_gate = t_open - 1e-9
  let t_first = t_drive + 2e-6
  let t_last = t_drive + 40e-6

  meas tran i_sample find vbus#branch at=$&t_sample
  meas tran v_sample find v(xcell.g) at=$&t_sample
  meas tran v_held find v(xcell.g) at=$&t_gate
  meas tran i_held avg vout#branch from=$&t_first to=$&t_last
  let error = (i_held / i_sample - 1) * 100
  let step = (v_held - v_sample) * 1000
  let sample_ua = i_sample * 1e6
  let held_ua = i_held * 1e6
  echo "dummy $dummy sampled_ua $&sample_ua held_ua $&held_ua gate_step_mv $&step"
  set error_{$dummy} = "$&error"
  set step_{$dummy} = "$&step"
end

* Errors keep their sign, because a dummy that takes more charge than the
* switch leaves turns the error over and the share then exceeds 100 %.
let error_on = $error_1
let error_off = $error_0
let share = (error_off - error_on) / error_off * 100
echo "held_error_dummy_pct = $error_1"
echo "held_error_grounded_pct = $error_0"
echo "gate_step_dummy_mv = $step_1"
echo "gate_step_grounded_mv = $step_0"
echo "compensation_pct = $&share"
rusage all
.endc
.end
