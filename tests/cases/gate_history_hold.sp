* sky130_fd_sc_hd__dlclkp_2 GATE hold ${edge} at CLK ${clock_ns} ns and GATE ${gate_ns} ns after a one-cycle ${history}, hand-built
.lib "<PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "<ROOT>/build/extracted/sky130_fd_sc_hd__dlclkp_2.spice"
.temp 25

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* clock: three earlier cycles and the checked one, each phase 2 ns longer than the ramp
vclk clk 0 pwl(${clock})

* GATE: the control block sets its points
vgate gate 0 pwl(0 0 1u 0)

xdut clk gate vgnd vgnd vpwr vpwr gclk sky130_fd_sc_hd__dlclkp_2
cgclk gclk 0 0.0005p

.control
set num_threads=1
save v(gclk)
setplot const

* GATE at ${early} V through the earlier cycles, ${old} V from 0.3 ns after the third rise, ${new} V after the
* edge under test, whose two points are set per transient
compose gate values 0 ${early} ${move} ${early} ${moved} ${old} 0 ${old} 0 ${new} 1e-6 ${new}
let ramp = ${ramp}
* middles of the checked clock rise and fall, and where each GCLK edge is looked for
let rise_middle = ${rise_middle}
let fall_middle = ${fall_middle}
let rise_from = ${rise_from}
let fall_from = ${fall_from}
set stop = ${stop}
* hold is searched between lo and hi, s, down to resolution
let lo = ${lo}
let hi = ${hi}
let resolution = 0.25e-12
* pulse 1: GCLK must pass the checked pulse (GATE high acted on); 0: GCLK must stay low
let pulse = ${pulse}

let reference_rise = 0
let reference_fall = 0
let x = 2e-9
let passed = 0
let rise_delay = 0
let fall_delay = 0
let top = 0
let final = 0
* stage 0 reference with GATE 2 ns after the clock, 1 at lo, 2 at hi, 3 bisection, 4 found, 5 failed
let stage = 0
if pulse = 0
  let stage = 1
  let x = lo
end
set reason = none

while stage lt 4
  let gate[6] = rise_middle + x - ramp / 2
  let gate[8] = rise_middle + x + ramp / 2
  alter vgate pwl = gate
  tran 2.5p $$stop

  * the outcome at x
  meas tran top_now max v(gclk) from=$$&rise_from to=$$stop
  meas tran final_now find v(gclk) at=$$stop
  let top = top_now
  let final = final_now
  let passed = 0
  if pulse = 1
    let rise_at = fall_middle + 10e-9
    let fall_at = fall_middle + 10e-9
    meas tran rise_at when v(gclk)=0.9 rise=1 td=$$&rise_from
    meas tran fall_at when v(gclk)=0.9 fall=1 td=$$&fall_from
    let rise_delay = rise_at - rise_middle
    let fall_delay = fall_at - fall_middle
    if stage = 0
      let reference_rise = rise_delay
      let reference_fall = fall_delay
    end
    if rise_delay le 1.1 * reference_rise & fall_delay le 1.1 * reference_fall & top ge 1.62 & final le 0.18
      let passed = 1
    end
  else
    if top lt 0.18
      let passed = 1
    end
  end
  destroy all

  * next step
  if stage = 0
    if passed = 0
      set reason = "the pulse does not pass with GATE 2 ns after the clock"
      let stage = 5
    else
      let stage = 1
      let x = lo
    end
  else
    if stage = 1
      if passed = 1
        set reason = "passes at the low end"
        let stage = 5
      else
        let stage = 2
        let x = hi
      end
    else
      if stage = 2
        if passed = 0
          set reason = "fails at the high end"
          let stage = 5
        else
          let stage = 3
        end
      else
        if passed = 1
          let hi = x
        else
          let lo = x
        end
      end
      if stage = 3
        if hi - lo gt resolution
          let x = (lo + hi) / 2
        else
          let stage = 4
        end
      end
    end
  end
end

if stage = 4
  echo hold = $$&hi
else
  echo hold failed: $$reason
end
echo reference = $$&reference_rise $$&reference_fall
.endc
.end
