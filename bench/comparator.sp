comparator testbench: eight decisions at +-1 mV, +-0.3 V and +-0.6 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/comparator.spice

.param vdd=1.2
.param ts={1/16384}
.param vcm=0.55

* Tighter than the project default on purpose. At reltol=1e-4 the
* integration error alone turns some 1 mV decisions around.
.options method=gear reltol=1e-5

* supplies
Vsupply vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* strobe, 30 us high from 20 us on, one edge a sample period
Vclk clk_source 0 PULSE(0 {vdd} 20u 10n 10n 30u {ts})
Rclk clk_source clk 1k
* the rest of the P1A net: top-plate switch gates and wire
Cclk clk 0 300f
Vrst rst_source 0 PWL(0 {vdd} 10u {vdd} 10.01u 0)
Rrst rst_source rst 1k

* held integrator outputs, stepped 15 us before each edge
* Differential input by decision: +0.6, -0.001, +0.001, -0.6, +0.001,
* -0.001, +0.3, -0.3 V. The signs alternate so that every decision moves
* Q or QB.
Vinp inp_source 0 PWL(0 {vcm+0.3}
+ {5u+1*ts} {vcm+0.3} {5u+1*ts+10n} {vcm-0.0005}
+ {5u+2*ts} {vcm-0.0005} {5u+2*ts+10n} {vcm+0.0005}
+ {5u+3*ts} {vcm+0.0005} {5u+3*ts+10n} {vcm-0.3}
+ {5u+4*ts} {vcm-0.3} {5u+4*ts+10n} {vcm+0.0005}
+ {5u+5*ts} {vcm+0.0005} {5u+5*ts+10n} {vcm-0.0005}
+ {5u+6*ts} {vcm-0.0005} {5u+6*ts+10n} {vcm+0.15}
+ {5u+7*ts} {vcm+0.15} {5u+7*ts+10n} {vcm-0.15})
Vinn inn_source 0 PWL(0 {vcm-0.3}
+ {5u+1*ts} {vcm-0.3} {5u+1*ts+10n} {vcm+0.0005}
+ {5u+2*ts} {vcm+0.0005} {5u+2*ts+10n} {vcm-0.0005}
+ {5u+3*ts} {vcm-0.0005} {5u+3*ts+10n} {vcm+0.3}
+ {5u+4*ts} {vcm+0.3} {5u+4*ts+10n} {vcm-0.0005}
+ {5u+5*ts} {vcm-0.0005} {5u+5*ts+10n} {vcm+0.0005}
+ {5u+6*ts} {vcm+0.0005} {5u+6*ts+10n} {vcm-0.15}
+ {5u+7*ts} {vcm-0.15} {5u+7*ts+10n} {vcm+0.15})
Rinp inp_source inp 50k
Rinn inn_source inn 50k
Cinp inp 0 600f
Cinn inn 0 600f

Xdut vdd 0 inp inn clk rst q qb comparator

* Q drives the BS pin and clockgen's Y input
* Cq holds 20 fF of wire and about 15 fF for the Y input.
Xbs_load bs_load q vdd_load 0 sg13g2_inv_1
Cq q 0 35f
Cqb qb 0 5f

.control
save clk q qb inp inn vdd vsupply#branch
tran 200n 510u
rusage time tranpoints

let ts = 1/16384
let half = 0.5*v(vdd)[0]
let missing = 0
let errors = 0
let decision = 0
let kickback = 0
let difference = v(inp) - v(inn)

* Q must be low in reset
let q_reset = -1
meas tran q_reset find v(q) at=9u
if q_reset lt -0.5
  let missing = missing + 1
end
if q_reset gt half
  let errors = errors + 1
end

* each decision, its time, and Q after it and before the next edge
* A large input can move Q before CLK reaches vdd/2, so a delay may be
* negative, and a failed measure is told by its -1 s start value.
let k = 0
repeat 8
  let count = k + 1
  let pair = floor(k/2) + 1
  let expected = 1 - (k - 2*floor(k/2))
  let clk_edge = -1
  let delay = -1
  meas tran clk_edge when v(clk)=$&half rise=$&count
  if expected eq 1
    meas tran delay trig v(clk) val=$&half rise=$&count targ v(q) val=$&half rise=$&pair
  else
    meas tran delay trig v(clk) val=$&half rise=$&count targ v(qb) val=$&half rise=$&pair
  end
  if (clk_edge lt 0) or (delay lt -0.5)
    let missing = missing + 1
  end
  if delay gt decision
    let decision = delay
  end

  let after = clk_edge + 5u
  let before = clk_edge + ts - 1u
  let q_after = -1
  let q_before = -1
  meas tran q_after find v(q) at=$&after
  meas tran q_before find v(q) at=$&before
  if (q_after lt -0.5) or (q_before lt -0.5)
    let missing = missing + 1
  end
  if (q_after gt half) ne expected
    let errors = errors + 1
  end
  if (q_before gt half) ne expected
    let errors = errors + 1
  end

  * kickback at the 1 mV decisions
  if (k ge 1) and (k le 2)
    let from = clk_edge - 1u
    let to = clk_edge + 5u
    let swing = -1
    meas tran swing pp difference from=$&from to=$&to
    if swing lt 0
      let missing = missing + 1
    end
    if swing gt kickback
      let kickback = swing
    end
  end
  let k = k + 1
end

* supply current, decided and precharged
let decided_from = 20u + 3*ts + 10u
let decided_to = decided_from + 15u
let precharged_from = 20u + 3*ts + 35u
let precharged_to = precharged_from + 9u
let i_decided = 1
let i_precharged = 1
meas tran i_decided avg vsupply#branch from=$&decided_from to=$&decided_to
meas tran i_precharged avg vsupply#branch from=$&precharged_from to=$&precharged_to
if (i_decided gt 0) or (i_precharged gt 0)
  let missing = missing + 1
end

if missing gt 0
  echo "decision_ns = failed"
  echo "errors = failed"
else
  let decision_ns = decision*1e9
  let kickback_mv = kickback*1e3
  let idd_decided_na = -i_decided*1e9
  let idd_precharged_na = -i_precharged*1e9
  print decision_ns
  print errors
  print kickback_mv
  print idd_decided_na
  print idd_precharged_na
end
.endc

.end
