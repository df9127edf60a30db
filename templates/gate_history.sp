  * a clock gate replaces the preset pulse by one earlier cycle of its running clock, at the case's
  * ramp and with each phase ${history_phase_ns} ns longer than the ramp. GATE sits at its preset level through
  * that cycle's rise and takes its old level ${history_move_ns} ns after the middle of the rise, so a preset
  * level other than the old one is a GATE moved after the previous rise (a one-cycle enable or disable).
  let clock[2] = preset_rise
  let clock[4] = preset_rise + related[k]
  let clock[6] = clock[4] + ${history_phase}
  let clock[8] = clock[6] + related[k]
  let data[2] = preset_rise + related[k] / 2 + ${history_move}
  let data[4] = data[2] + fast_ramp
  * both edges come after the cycle's low phase, and once GATE has settled at its old level
  let clock_first = clock[8] + ${history_phase} + related[k] / 2
  let data_first = data[4] + ${side_setup} + ramp[k] / 2
