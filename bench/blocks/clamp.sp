ninring_clamp: settling into the loop filter, final value, divider power and the step at release
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include ../../spice/clamp.spice
.temp 27

.param vdd=1.8

* supplies, the clamp on its own
vdd vdd 0 {vdd}
vclamp vclamp 0 {vdd}

* cal through 50 ohm and the kit buffer that drives it in the core
vcal source 0 pulse(0 {vdd} 20n 100p 100p 1980n 10u)
rcal source cal_pad 50
xbuffer cal_pad 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* loop filter stand-in, empty at the start
xdut cal vctrl vclamp 0 ninring_clamp
xfilter vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cwire vctrl 0 5f
.ic v(vctrl)=0

.control
set num_threads=1
save v(cal) v(vctrl) v(vdd) i(vclamp) v(xdut.top) v(xdut.bottom)
save @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[gds]
tran 0.5n 2.5u

meas tran supply avg v(vdd) from=1u to=2u
let half = supply/2
meas tran cal_rise when v(cal)=$&half rise=1
meas tran final avg v(vctrl) from=1.9u to=1.99u

* settling to 0.5% of the final value
* An overshoot out of the band after the first entry marks the figure invalid (-1).
let band_low = 0.995*final
let band_high = 1.005*final
meas tran settled when v(vctrl)=$&band_low rise=1
meas tran highest max v(vctrl) from=$&settled to=1.99u
let settle_us = 1e6*(settled - cal_rise)
if highest > band_high
  let settle_us = -1
end
let final_error_pct = 100*(final/(supply/3) - 1)

* divider power while on and off
meas tran current_on avg i(vclamp) from=1.5u to=1.99u
meas tran current_off avg i(vclamp) from=2.2u to=2.5u
let divider_power_mw = -1e3*supply*current_on
let divider_off_power_nw = -1e9*supply*current_off

* step at release and the drift after it
meas tran released find v(vctrl) at=2.1u
meas tran late find v(vctrl) at=2.5u
let release_step_mv = 1e3*(released - final)
let drift_uv = 1e6*(late - released)

* switch on-resistances, cal high and vctrl settled
* The divider switches carry the divider current, so they are taken as drop over
* current. The gate passes no current once settled and is taken from its conductance.
let top_across = supply - v(xdut.top)
meas tran top_drop avg top_across from=1.5u to=1.99u
meas tran bottom_drop avg v(xdut.bottom) from=1.5u to=1.99u
meas tran gate_n_conductance find @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[gds] at=1.9u
meas tran gate_p_conductance find @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[gds] at=1.9u
let top_switch_kohm = -1e-3*top_drop/current_on
let bottom_switch_kohm = -1e-3*bottom_drop/current_on
let gate_kohm = 1e-3/(gate_n_conductance + gate_p_conductance)
let gate_p_share_pct = 100*gate_p_conductance/(gate_n_conductance + gate_p_conductance)

print final settle_us final_error_pct
print divider_power_mw divider_off_power_nw release_step_mv drift_uv
print top_switch_kohm bottom_switch_kohm gate_kohm gate_p_share_pct
.endc
.end
