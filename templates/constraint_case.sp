  * levels that the case fixes: the stored value, then the test levels of the constrained and side pins
  let data[1] = preset[k] * vdd
  let data[3] = preset[k] * vdd
  let data[5] = old[k] * vdd
  let data[7] = old[k] * vdd
  let data[9] = new[k] * vdd
  let data[11] = new[k] * vdd
  foreach pin $$sides
    let levels = preset_$$pin
    let side[1] = levels[k] * vdd
    let side[3] = levels[k] * vdd
    let levels = side_$$pin
    let side[5] = levels[k] * vdd
    let side[7] = levels[k] * vdd
    alter v$$pin pwl = side
  end
  * both edges come settled after the side pins move, and the window ends settle after the capturing edge
  let clock_first = settled + related[k] / 2
  let data_first = settled + ramp[k] / 2
  let tail = related[k] / 2 + settle
  if $$gate eq 1
    let tail = tail + related[k] + gate_high
  end
  if after[k] = 1
    set direction = rise
    set farthest = max
    let threshold = threshold_rise
  else
    set direction = fall
    set farthest = min
    let threshold = threshold_fall
  end
  if before[k] = 0
    set peak = max
  else
    set peak = min
  end
