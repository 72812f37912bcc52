# Cell list for the reader tests

cell amber_inv_1 {
    netlist amber_inv_1.sp
    kind inverter
    inputs A
    outputs Y
    storage Y
    state a0 -inputs {A 0} -holds {Y 1}
    state a1 -inputs {A 1} -holds {Y 0}
    strike a0 Y -expect flip
    strike a1 Y -expect flip
}

cell amber_nand2_1 {
    netlist amber_nand2_1.sp
    kind nand2
    inputs {A B}
    outputs Y
    storage {Y MID}
    state b00 -inputs {A 0 B 0} -holds {Y 1}
    state b11 -inputs {A 1 B 1} -holds {Y 0 MID 0}
    strike b00 Y -expect flip
    strike b11 Y -expect flip
    strike b11 {Y MID} -expect hold
    function Y !(A&B)
    drive 1
}
