cml to cmos duty cycle and delay into mux and flop clock loads

* SUPPLIES
* Each converter has its own supply source so that its current is read alone.
Vdd vdd 0 {vdd}
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}
Vdd_c vdd_c 0 {vdd}

* NEAR-SINE CML INPUT
* The interpolator outputs are near sines. The bench script sets their high level (drive_high)
* and single-ended swing (drive_swing) from the interpolator sweep at the same corner. The legs
* start a quarter period in, apart, because with equal inputs the converters leave the flop
* clocks at mid-rail and the operating point fails at the fast corner.
Vsine_p sine_p 0 sin({drive_high-drive_swing/2} {drive_swing/2} 2g 0 0 90)
Vsine_n sine_n 0 sin({drive_high-drive_swing/2} {drive_swing/2} 2g 0 0 270)
Rsine_p sine_p in_p {1.5k*rscale}
Rsine_n sine_n in_n {1.5k*rscale}

* TRAPEZOID CML INPUT
Vedge_p edge_p 0 pulse({drive_high-drive_swing} {drive_high} 0 40p 40p 210p 500p)
Vedge_n edge_n 0 pulse({drive_high} {drive_high-drive_swing} 0 40p 40p 210p 500p)
Redge_p edge_p fast_p {1.5k*rscale}
Redge_n edge_n fast_n {1.5k*rscale}

* CONVERTERS
Xconvert_a in_p in_n phase_a vdd_a 0 cml_to_cmos
Xconvert_b in_n in_p phase_b vdd_b 0 cml_to_cmos
Xconvert_c fast_p fast_n phase_c vdd_c 0 cml_to_cmos

* MUX PHASE LOADS
* Each phase gates one opening and one closing device of a mux, as in the lane.
Xmux_a vdd vdd vdd vdd 0 0 0 0 phase_a 0 0 0 mux_a_p mux_a_n vdd 0 mux4
Xmux_c vdd vdd vdd vdd 0 0 0 0 phase_c 0 0 0 mux_c_p mux_c_n vdd 0 mux4

* LAUNCH FLOP LOADS
* Each flop toggles through its own QN. With D tied low the operating point of the flops fails to
* converge.
Xlaunch0 0 vdd phase_b qn0 qn0 DFFHQNx1_ASAP7_75t_R
Xlaunch1 0 vdd phase_b qn1 qn1 DFFHQNx1_ASAP7_75t_R
Xlaunch2 0 vdd phase_b qn2 qn2 DFFHQNx1_ASAP7_75t_R
Xlaunch3 0 vdd phase_b qn3 qn3 DFFHQNx1_ASAP7_75t_R

* WIRES BETWEEN BLOCKS
Cw_in_p in_p 0 {0.15f*wire_local*cscale}
Cw_in_n in_n 0 {0.15f*wire_local*cscale}
Cw_fast_p fast_p 0 {0.15f*wire_local*cscale}
Cw_fast_n fast_n 0 {0.15f*wire_local*cscale}
Cw_phase_a phase_a 0 {0.15f*wire_local*cscale}
Cw_phase_b phase_b 0 {0.15f*wire_local*cscale}
Cw_phase_c phase_c 0 {0.15f*wire_local*cscale}

* START
* The run starts from zero without an operating point, because at the fast corner the operating
* point of the converters and their flop loads fails to converge at some drive levels. Every node
* settles within the first cycle, and the window starts at 1 ns.
.tran 1p 2n 0 1p uic

.control
run

* WINDOW
let start = 1n
let stop = 2n
meas tran supply avg v(vdd) from=$&start to=$&stop
let half = supply / 2

* DUTY CYCLE
foreach phase phase_a phase_b phase_c
  meas tran edge_rise when v($phase)=$&half rise=1 td=$&start
  meas tran edge_fall when v($phase)=$&half fall=1 td=$&edge_rise
  meas tran edge_next when v($phase)=$&half rise=2 td=$&start
  let duty_{$phase} = 100 * (edge_fall - edge_rise) / (edge_next - edge_rise)
end

* DELAY
meas tran input_cross when v(in_p)=v(in_n) rise=1 td=$&start
meas tran output_cross when v(phase_a)=$&half rise=1 td=$&input_cross
let delay = output_cross - input_cross

* CURRENTS
meas tran supply_a avg i(Vdd_a) from=$&start to=$&stop
meas tran supply_b avg i(Vdd_b) from=$&start to=$&stop

* FIGURES
echo "converter_duty_mux_pct = $&duty_phase_a"
echo "converter_duty_flop_pct = $&duty_phase_b"
echo "converter_duty_edge_pct = $&duty_phase_c"
let value = delay * 1e12
echo "converter_delay_ps = $&value"
let value = -1e3 * supply_a
echo "converter_current_mux_ma = $&value"
let value = -1e3 * supply_b
echo "converter_current_flop_ma = $&value"
.endc

.end
