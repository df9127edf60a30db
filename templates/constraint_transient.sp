    * one transient with the constrained edge at offset x: the capturing edge comes as early as x allows,
    * so that the transient simulates only the window around it
    let edge = data_first + sense[k] * x
    if edge < clock_first
      let edge = clock_first
    end
    let middle = edge - sense[k] * x
    let clock[10] = edge - related[k] / 2
    let clock[12] = edge + related[k] / 2
    if $$gate eq 1
      let clock[14] = edge + related[k] / 2 + gate_high
      let clock[16] = edge + related[k] * 1.5 + gate_high
    end
    let data[6] = middle - ramp[k] / 2
    let data[8] = middle + ramp[k] / 2
    alter v${related} pwl = clock
    alter v${pin} pwl = data
    let t = edge - related[k] / 2
    set start = "$$&t"
    let t = edge + tail
    set stop = "$$&t"
    tran $$&step $$stop
${criterion}
