clockgen testbench: reset, release, twenty sample periods, reset again in phase 2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/clockgen.spice

.param vdd=1.2
.param tclk={1/32768}

* The modulator testbench runs with these options and a 2 us maximum
* step, so the block is checked under them. Plain Newton at the start
* fails at slow_cold and ngspice then falls back to a transient operating
* point, so it is skipped.
.options method=gear reltol=1e-3 noopiter

* supplies
Vsupply vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* clock, reset request and comparator decision
* RST_N is released at 50 us, while CLK is high, and asserted again at
* 1358 us, in phase 2. Y toggles every sample period, 1 us after phase 1
* starts, so DP and DN each switch in every other period.
Vclk clk_source 0 PULSE(0 {vdd} 5u 10n 10n {tclk/2-10n} {tclk})
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 50u 0 50.01u {vdd} 1358u {vdd} 1358.01u 0)
Rrst rst_source rst_n 1k
Vy y_source 0 PULSE(0 {vdd} {5u+3*tclk+1u} 10n 10n {2*tclk-10n} {4*tclk})
Ry y_source y 1k

Xdut vdd 0 clk rst_n y p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rst rstb clks ch chb chn chbn clockgen

* switch gates
Cp1 p1 0 300f
Cp1b p1b 0 300f
Cp1a p1a 0 300f
Cp1ab p1ab 0 300f
Cp2 p2 0 300f
Cp2b p2b 0 300f
Cp2a p2a 0 300f
Cp2ab p2ab 0 300f
Cdp dp 0 150f
Cdpb dpb 0 150f
Cdn dn 0 150f
Cdnb dnb 0 150f
Cch ch 0 100f
Cchb chb 0 100f
Cchn chn 0 100f
Cchbn chbn 0 100f
Crst rst 0 300f
Crstb rstb 0 300f

* sample clock into one standard cell
Xclks_load clks_load clks vdd_load 0 sg13g2_inv_1
Cclks clks 0 20f

.control
save p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb ch chb chn chbn rst rstb clks vdd vsupply#branch
tran 2u 1400u
rusage time tranpoints

let tclk = 1/32768
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let missing = 0
let misplaced = 0

* every switch gate as a signal that is high while its switch is on
foreach name p1 p1a p2 p2a dp dn
  let sw_$name = v($name)
  let sw_$name{b} = v(vdd) - v($name{b})
end

* Edges cycle by cycle. CLK rises at 5 us + n tclk, the synchronised
* reset is released at edge 3 and the first phase 2 starts at edge 4, so
* cycle k starts at edge 2k + 2. A switch is off once both of its gates
* are, and on as soon as either is.
let cycles = 20
let nonoverlap = 1
let advance = 1
let rise_lead = 1
let k = 1
repeat $&cycles
  let start = 5u + (2*k + 2)*tclk
  let middle = start + tclk
  let pulse = floor((k + 1)/2)
  if k - 2*floor(k/2) eq 1
    let sw_dac = sw_dp
    let sw_dacb = sw_dpb
  else
    let sw_dac = sw_dn
    let sw_dacb = sw_dnb
  end

  * phase 1 stops at the start of the cycle and comes back in the middle
  foreach name p1 p1b p1a p1ab
    let stop_$name = -1
    let go_$name = -1
    meas tran stop_$name when sw_$name=$&half fall=$&k
    meas tran go_$name when sw_$name=$&half rise=$&k
    if (stop_$name lt 0) or (go_$name lt 0)
      let missing = missing + 1
    end
    if (stop_$name lt start) or (stop_$name gt start + 1u) or (go_$name lt middle) or (go_$name gt middle + 1u)
      let misplaced = misplaced + 1
    end
  end

  * phase 2 and the DAC the other way round
  foreach name p2 p2b p2a p2ab
    let go_$name = -1
    let stop_$name = -1
    meas tran go_$name when sw_$name=$&half rise=$&k
    meas tran stop_$name when sw_$name=$&half fall=$&k
    if (stop_$name lt 0) or (go_$name lt 0)
      let missing = missing + 1
    end
    if (go_$name lt start) or (go_$name gt start + 1u) or (stop_$name lt middle) or (stop_$name gt middle + 1u)
      let misplaced = misplaced + 1
    end
  end
  foreach name dac dacb
    let go_$name = -1
    let stop_$name = -1
    meas tran go_$name when sw_$name=$&half rise=$&pulse
    meas tran stop_$name when sw_$name=$&half fall=$&pulse
    if (stop_$name lt 0) or (go_$name lt 0)
      let missing = missing + 1
    end
    if (go_$name lt start) or (go_$name gt start + 1u) or (stop_$name lt middle) or (stop_$name gt middle + 1u)
      let misplaced = misplaced + 1
    end
  end

  * switch times, with max(a, b) = (a + b + |a - b|)/2
  let off_p1a = (stop_p1a + stop_p1ab + abs(stop_p1a - stop_p1ab))/2
  let off_p1 = (stop_p1 + stop_p1b + abs(stop_p1 - stop_p1b))/2
  let leave_p1 = (stop_p1 + stop_p1b - abs(stop_p1 - stop_p1b))/2
  let on_p1a = (go_p1a + go_p1ab - abs(go_p1a - go_p1ab))/2
  let on_p1 = (go_p1 + go_p1b - abs(go_p1 - go_p1b))/2
  let off_p2a = (stop_p2a + stop_p2ab + abs(stop_p2a - stop_p2ab))/2
  let off_p2 = (stop_p2 + stop_p2b + abs(stop_p2 - stop_p2b))/2
  let leave_p2 = (stop_p2 + stop_p2b - abs(stop_p2 - stop_p2b))/2
  let on_p2a = (go_p2a + go_p2ab - abs(go_p2a - go_p2ab))/2
  let on_p2 = (go_p2 + go_p2b - abs(go_p2 - go_p2b))/2
  let off_dac = (stop_dac + stop_dacb + abs(stop_dac - stop_dacb))/2
  let on_dac = (go_dac + go_dacb - abs(go_dac - go_dacb))/2

  * phase 1 off to phase 2 on
  let end1 = (off_p1a + off_p1 + abs(off_p1a - off_p1))/2
  let start2 = (on_p2a + on_p2 - abs(on_p2a - on_p2))/2
  let start2 = (start2 + on_dac - abs(start2 - on_dac))/2
  if start2 - end1 lt nonoverlap
    let nonoverlap = start2 - end1
  end

  * phase 2 and DAC off to phase 1 on
  let end2 = (off_p2a + off_p2 + abs(off_p2a - off_p2))/2
  let end2 = (end2 + off_dac + abs(end2 - off_dac))/2
  let start1 = (on_p1a + on_p1 - abs(on_p1a - on_p1))/2
  if start1 - end2 lt nonoverlap
    let nonoverlap = start1 - end2
  end

  * advanced switches open first and close no later
  if leave_p1 - off_p1a lt advance
    let advance = leave_p1 - off_p1a
  end
  if leave_p2 - off_p2a lt advance
    let advance = leave_p2 - off_p2a
  end
  if on_p1 - on_p1a lt rise_lead
    let rise_lead = on_p1 - on_p1a
  end
  if on_p2 - on_p2a lt rise_lead
    let rise_lead = on_p2 - on_p2a
  end
  let k = k + 1
end

* chopper: toggle j comes with CLK edge 2j + 3, as phase 1 starts, and turns the straight
* switches on at odd j; each switch is on while its NMOS gate is high or its PMOS gate low
let straight_n = v(ch)
let straight_p = v(vdd) - v(chn)
let crossed_n = v(chb)
let crossed_p = v(vdd) - v(chbn)
let chop_nonoverlap = 1
let chop_delay = 0
let j = 1
repeat $&cycles
  let clock_edge = 5u + (2*j + 3)*tclk
  let count = floor((j + 1)/2)
  let off_a = -1
  let off_b = -1
  let on_a = -1
  let on_b = -1
  if j - 2*floor(j/2) eq 1
    meas tran off_a when crossed_n=$&half fall=$&count
    meas tran off_b when crossed_p=$&half fall=$&count
    meas tran on_a when straight_n=$&half rise=$&count
    meas tran on_b when straight_p=$&half rise=$&count
  else
    meas tran off_a when straight_n=$&half fall=$&count
    meas tran off_b when straight_p=$&half fall=$&count
    meas tran on_a when crossed_n=$&half rise=$&count
    meas tran on_b when crossed_p=$&half rise=$&count
  end
  if (off_a lt 0) or (off_b lt 0) or (on_a lt 0) or (on_b lt 0)
    let missing = missing + 1
  end
  let chop_off = (off_a + off_b + abs(off_a - off_b))/2
  let chop_on = (on_a + on_b - abs(on_a - on_b))/2
  let chop_made = (on_a + on_b + abs(on_a - on_b))/2
  if chop_on - chop_off lt chop_nonoverlap
    let chop_nonoverlap = chop_on - chop_off
  end
  if chop_made - clock_edge gt chop_delay
    let chop_delay = chop_made - clock_edge
  end
  if (chop_off lt clock_edge) or (chop_made gt clock_edge + 1u)
    let misplaced = misplaced + 1
  end
  let j = j + 1
end
let ch_first = -1
let ch_last = -1
meas tran ch_first when v(ch)=$&half rise=1
meas tran ch_last when v(ch)=$&half rise=10
if (ch_first lt 0) or (ch_last lt 0)
  let missing = missing + 1
end

* sample clock, one rising edge at the start of every cycle
let clks_worst = 0
let clks_first = -1
let clks_last = -1
meas tran clks_first when v(clks)=$&half rise=1
let previous = clks_first
let k = 2
repeat $&cycles
  let start = 5u + (2*k + 2)*tclk
  let clks_edge = -1
  meas tran clks_edge when v(clks)=$&half rise=$&k
  if clks_edge lt 0
    let missing = missing + 1
  end
  if (clks_edge lt start) or (clks_edge gt start + 1u)
    let misplaced = misplaced + 1
  end
  if abs(clks_edge - previous - 2*tclk) gt clks_worst
    let clks_worst = abs(clks_edge - previous - 2*tclk)
  end
  let previous = clks_edge
  let k = k + 1
end
let clks_last = previous
if (clks_first lt 5u + 4*tclk) or (clks_first gt 5u + 4*tclk + 1u)
  let misplaced = misplaced + 1
end

* 10 to 90 percent edges in cycle 2 (DP in cycle 3, DN in cycle 4)
let edge = 0
foreach name p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb clks
  let edge_rise = -1
  let edge_fall = -1
  meas tran edge_rise trig v($name) val=$&low rise=2 targ v($name) val=$&high rise=2
  meas tran edge_fall trig v($name) val=$&high fall=2 targ v($name) val=$&low fall=2
  if (edge_rise lt 0) or (edge_fall lt 0)
    let missing = missing + 1
  end
  if edge_rise gt edge
    let edge = edge_rise
  end
  if edge_fall gt edge
    let edge = edge_fall
  end
end

* supply current over eight whole sample periods, and between edges
let from = 5u + 10*tclk + 2u
let to = from + 16*tclk
let quiet_from = 5u + 20*tclk + 2u
let quiet_to = quiet_from + 11u
let i_average = 1
let i_quiet = 1
meas tran i_average avg vsupply#branch from=$&from to=$&to
meas tran i_quiet avg vsupply#branch from=$&quiet_from to=$&quiet_to
if (i_average gt 0) or (i_quiet gt 0)
  let missing = missing + 1
end

* Reset holds phase 1 on and phase 2 and the DAC off, before release
* and from 1 us after it is asserted again.
let reset_low = 0
let reset_high = 2
foreach name p1 p1b p1a p1ab
  let before = -1
  let again = -1
  meas tran before min sw_$name from=0 to=95u
  meas tran again min sw_$name from=1359u to=1400u
  if (before lt -0.5) or (again lt -0.5)
    let missing = missing + 1
  end
  if before lt reset_high
    let reset_high = before
  end
  if again lt reset_high
    let reset_high = again
  end
end
foreach name p2 p2b p2a p2ab dp dpb dn dnb
  let before = -1
  let again = -1
  meas tran before max sw_$name from=0 to=95u
  meas tran again max sw_$name from=1359u to=1400u
  if (before lt -0.5) or (again lt -0.5)
    let missing = missing + 1
  end
  if before gt reset_low
    let reset_low = before
  end
  if again gt reset_low
    let reset_low = again
  end
end

* Reset leaves the chopper crossed, and the straight switches turn on first after release.
let chop_reset_ok = 1
foreach window 0 1359u
  let straight_high = -1
  let crossed_low = -1
  if $window eq 0
    meas tran straight_high max straight_n from=0 to=95u
    meas tran crossed_low min crossed_n from=0 to=95u
  else
    meas tran straight_high max straight_n from=1359u to=1400u
    meas tran crossed_low min crossed_n from=1359u to=1400u
  end
  if (straight_high lt -0.5) or (crossed_low lt -0.5)
    let missing = missing + 1
  end
  if (straight_high gt low) or (crossed_low lt high)
    let chop_reset_ok = 0
  end
end
if (ch_first lt 5u + 5*tclk) or (ch_first gt 5u + 5*tclk + 1u)
  let chop_reset_ok = 0
end

* RST follows the synchroniser out of reset at edge 3 and goes back at once
let rst_release = -1
let rst_assert = -1
let rstb_release = -1
let rstb_assert = -1
meas tran rst_release when v(rst)=$&half fall=1
meas tran rst_assert when v(rst)=$&half rise=1
meas tran rstb_release when v(rstb)=$&half rise=1
meas tran rstb_assert when v(rstb)=$&half fall=1
if (rst_release lt 0) or (rst_assert lt 0) or (rstb_release lt 0) or (rstb_assert lt 0)
  let missing = missing + 1
end
let release_edge = 5u + 3*tclk
let first_phase_ok = (reset_low lt low) and (reset_high gt high)
let first_phase_ok = first_phase_ok and (rst_release gt release_edge) and (rst_release lt release_edge + 1u)
let first_phase_ok = first_phase_ok and (rstb_release gt release_edge) and (rstb_release lt release_edge + 1u)
let first_phase_ok = first_phase_ok and (rst_assert gt 1358u) and (rst_assert lt 1359u)
let first_phase_ok = first_phase_ok and (rstb_assert gt 1358u) and (rstb_assert lt 1359u)

* results
if missing gt 0
  echo "nonoverlap_ns = failed"
  echo "advance_ns = failed"
  echo "rise_lead_ns = failed"
  echo "edge_ns = failed"
  echo "clks_period_us = failed"
  echo "clks_error_ns = failed"
  echo "misplaced_edges = failed"
  echo "idd_na = failed"
  echo "first_phase_ok = failed"
  echo "chop_period_error_pct = failed"
  echo "chop_nonoverlap_ns = failed"
  echo "chop_delay_ns = failed"
  echo "chop_reset_ok = failed"
else
  let nonoverlap_ns = nonoverlap*1e9
  let advance_ns = advance*1e9
  let rise_lead_ns = rise_lead*1e9
  let edge_ns = edge*1e9
  let clks_period_us = (clks_last - clks_first)/cycles*1e6
  let clks_error_ns = clks_worst*1e9
  let misplaced_edges = misplaced
  let idd_na = -i_average*1e9
  let idd_quiet_na = -i_quiet*1e9
  print nonoverlap_ns
  print advance_ns
  print rise_lead_ns
  print edge_ns
  print clks_period_us
  print clks_error_ns
  print misplaced_edges
  print idd_na
  print idd_quiet_na
  print first_phase_ok
  let chop_period_error_pct = abs((ch_last - ch_first)/9 - 4*tclk)/(4*tclk)*100
  let chop_nonoverlap_ns = chop_nonoverlap*1e9
  let chop_delay_ns = chop_delay*1e9
  print chop_period_error_pct
  print chop_nonoverlap_ns
  print chop_delay_ns
  print chop_reset_ok
end
.endc

.end
