* jetskew ${cell} ${purpose}
* Setup and hold of ${pin} against ${related}: the least passing offset of its edge from the capturing edge,
* found for each case listed below by one loop of transients in the control block (templates/search.sp).
.lib "${models}" ${section}
.include "${netlist}"
.option seed=${seed}
.temp ${temp}

*** supplies
vpwr vpwr 0 ${vdd}
vgnd vgnd 0 0

*** stimulus: every input is piecewise linear, and the control block sets its points
${sources}
cload ${output} 0 ${load}p

xdut ${connections} ${cell}

.control
set num_threads=1
save v(${output}) v(${related}) v(${pin})

*** read-back of the mismatch parameters
${readback}

*** constants, s and V, in the const plot, which no transient replaces
setplot const
let vdd = ${vdd}
let step = ${step}
* the related pin's preset pulse, the side pins' move, and the time both settle before either edge
let preset_rise = ${preset_rise}
let preset_fall = ${preset_fall}
let side_move = ${side_move}
let fast_ramp = ${fast_ramp}
let settled = ${settled}
let settle = ${settle}
let reference_offset = ${reference_offset}
* criterion: a staying output keeps within rail of its level; a moving one reaches its new level no more
* than pushout times its delay with the constrained edge reference_offset away
let rail = ${rail}
let pushout = ${pushout}
let threshold_rise = ${threshold_rise}
let threshold_fall = ${threshold_fall}
* a clock gate (gate 1) must pass its pulse, which stays high gate_high after its rising ramp
set gate = ${gate}
let gate_high = ${gate_high}

*** cases, one column each
* sense      1 for setup (the constrained edge comes first), -1 for hold
* related    0 to 100% ramp of the related pin, s; ramp: the same of the constrained pin
* preset, old, new   levels of the constrained pin while the wanted value is stored, and before and after its edge
* preset_<pin>, side_<pin>   levels of each other data pin while the value is stored, and during the test
* moves     1 where the output must move (a clock gate: pass its pulse), 0 where it must stay
* before, after   the output's level before the capturing edge, and the level the test asks for
* nominal    the nominal value, s (0 in a nominal deck)
* previous   the case of the same figure searched before this one at the nearest point, -1 for none
* ratio      this point's std dev over that of the previous case's point, from an earlier set (else 1)
${cases}

*** stimulus points that no case moves: the preset clock pulse and the times of the other pins' moves
* zero wherever not set
let clock = 0 * vector(${clock_points})
let data = 0 * vector(12)
let side = 0 * vector(8)
let levels = 0 * vector(${count})
let clock[2] = preset_rise
let clock[4] = preset_rise + fast_ramp
let clock[5] = vdd
let clock[6] = preset_fall
let clock[7] = vdd
let clock[8] = preset_fall + fast_ramp
let clock[13] = vdd
if $$gate eq 1
  let clock[15] = vdd
end
let clock[length(clock) - 2] = 1e-6
let clock[length(clock) - 1] = clock[length(clock) - 3]
let data[2] = side_move
let data[4] = side_move + fast_ramp
let data[10] = 1e-6
let side[2] = side_move
let side[4] = side_move + fast_ramp
let side[6] = 1e-6
* per case: the window's earliest edges and length, and what the output is measured by
let clock_first = 0
let data_first = 0
let tail = 0
let threshold = 0
let edge = 0
let middle = 0
let t = 0
let reference = 0
let reference_fall = 0

${search}
.endc
.end
