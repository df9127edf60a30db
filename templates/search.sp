*** search: one loop over the cases. Each finds the least passing offset on the lattice by bisection from
*** a first bracket, after one reference transient where its output must move.
* the lattice, s, and the limits, counts of lattice steps, doublings and transients
let lattice = ${lattice}
let first_half = ${first_half}
let first_doublings = ${first_doublings}
let predicted_half = ${predicted_half}
let predicted_doublings = ${predicted_doublings}
let most_transients = ${most_transients}
* the state of one search, kept in the const plot so that it outlives each transient's plot
let found = 0 * vector(${count})
let value = 0 * vector(${count})
let spent = 0 * vector(${count})
let k = 0
let centre = 0
let half = 0
let doublings = 0
let widened = 0
let before_me = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let stage = 0
let x = 0
let fig = 0
let fig_lo = 0
let fig_hi = 0
let switched = 0
foreach name $$cases
${case}
  * first bracket: the nominal value plus and minus first_half; a later search of the same figure takes its
  * nominal value plus the deviation found at the previous point, times ratio, plus and minus predicted_half
  let centre = floor(nominal[k] / lattice + 0.5)
  let half = first_half
  let doublings = first_doublings
  let before_me = previous[k]
  if before_me >= 0
    if found[before_me] = 1
      let centre = floor((nominal[k] + (value[before_me] * lattice - nominal[before_me]) * ratio[k]) / lattice + 0.5)
      let half = predicted_half
      let doublings = predicted_doublings
    end
  end
  let lo = centre - half
  let hi = centre + half
  let widened = 0
  let n = 0
  set reason = ""
  * stage 0 the reference transient, 1 and 2 the bracket's ends, 3 an end moved outward, 4 bisection,
  * 5 found, 6 failed
  let stage = 1
  let x = lo * lattice
  if moves[k] = 1
    let stage = 0
    let x = reference_offset
  end

  while stage < 5
${transient}
    destroy all

    * next step; the loop has no continue, which in ngspice 45 leaves a while inside a foreach
    if stage = 0
      if switched = 0
        set reason = "the output does not switch with the edge ${reference_ns} ns away"
        let stage = 6
      else
        let stage = 1
        let x = lo * lattice
      end
    else
      let n = n + 1
      if stage = 1
        let fig_lo = fig
        let stage = 2
        let x = hi * lattice
      else
        * the figure at the end just simulated
        if stage = 2
          let fig_hi = fig
        end
        if stage = 3
          if fig_lo <= 0
            let fig_lo = fig
          else
            let fig_hi = fig
          end
        end
        if stage = 4
          if fig <= 0
            let hi = mid
            let fig_hi = fig
          else
            let lo = mid
            let fig_lo = fig
          end
        end
        if fig_lo <= 0 & fig_hi > 0
          set reason = "the figure passes at the low end and fails at the high end"
          let stage = 6
        else
          if fig_lo <= 0 | fig_hi > 0
            * both ends pass (the value lies below) or both fail (above): the agreeing end moves
            * outward and the half-width doubles
            if widened = doublings
              set reason = "no sign change after $$&widened doublings of the half-width"
              let stage = 6
            else
              let widened = widened + 1
              if fig_lo <= 0
                let hi = lo
                let fig_hi = fig_lo
                let lo = centre - half * 2^widened
                let x = lo * lattice
              else
                let lo = hi
                let fig_lo = fig_hi
                let hi = centre + half * 2^widened
                let x = hi * lattice
              end
              let stage = 3
            end
          else
            * bracketed: done when the ends are one lattice step apart, else bisect
            if hi - lo <= 1
              let stage = 5
            else
              if n >= most_transients
                set reason = "the bracket is not one lattice step wide after $$&n transients"
                let stage = 6
              else
                let mid = (lo + hi) / 2
                let x = mid * lattice
                let stage = 4
              end
            end
          end
        end
      end
    end
  end

  let spent[k] = n
  if stage = 5
    let found[k] = 1
    let value[k] = hi
  else
    echo search $$name failed: $$reason with its ends at $$&lo and $$&hi lattice steps
  end
  let k = k + 1
end

*** results: every case's value once, s
let k = 0
foreach name $$cases
  if found[k] = 1
    let x = value[k] * lattice
    echo $$name = $$&x
  end
  let n = spent[k]
  echo $$name transients = $$&n
  let k = k + 1
end
