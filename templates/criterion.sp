    * the figure: zero or less passes, and a larger offset passes more easily
    if moves[k] = 0
      meas tran level $$peak v(${output}) from=$$start to=$$stop
      let fig = abs(level - before[k] * vdd) - rail * vdd
    else
      * delay from the middle of the capturing edge to the output's threshold, or to the window's end
      let delay = edge + tail
      meas tran delay when v(${output})=$$&threshold $$direction=1 td=$$start
      let delay = delay - edge
      meas tran far $$farthest v(${output}) from=$$start to=$$stop
      let reach = abs(far - after[k] * vdd)
      if $$gate eq 1
        * a clock gate's pulse must also fall with the clock and end low
        let t = edge + related[k] / 2 + gate_high
        set from = "$$&t"
        let delay_fall = edge + tail
        meas tran delay_fall when v(${output})=$$&threshold_fall fall=1 td=$$from
        let delay_fall = delay_fall - (edge + related[k] + gate_high)
        meas tran final find v(${output}) at=$$stop
        if abs(final) > reach
          let reach = abs(final)
        end
      end
      if stage = 0
        let reference = delay
        if $$gate eq 1
          let reference_fall = delay_fall
        end
        let switched = 1
        if reach > rail * vdd
          let switched = 0
        end
      end
      let fig = delay - pushout * reference
      if $$gate eq 1
        if delay_fall - pushout * reference_fall > fig
          let fig = delay_fall - pushout * reference_fall
        end
      end
      if reach > rail * vdd
        let fig = tail - pushout * reference
      end
    end
