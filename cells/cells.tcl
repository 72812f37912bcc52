# amber cell list

cell amber_inv_1 {
    netlist amber_inv_1.sp
    kind inverter
    inputs A
    outputs Y
    function Y !A
    drive 1
    storage Y
    state a0 -inputs {A 0} -holds {Y 1}
    state a1 -inputs {A 1} -holds {Y 0}
    strike a0 Y -expect flip
    strike a1 Y -expect flip
}

cell amber_inv_4 {
    netlist amber_inv_4.sp
    kind inverter
    inputs A
    outputs Y
    function Y !A
    drive 4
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
    function Y !(A&B)
    drive 1
    storage Y
    state b00 -inputs {A 0 B 0} -holds {Y 1}
    state b01 -inputs {A 0 B 1} -holds {Y 1}
    state b10 -inputs {A 1 B 0} -holds {Y 1}
    state b11 -inputs {A 1 B 1} -holds {Y 0}
    strike b00 Y -expect flip
    strike b01 Y -expect flip
    strike b10 Y -expect flip
    strike b11 Y -expect flip
}

cell amber_nor2_1 {
    netlist amber_nor2_1.sp
    kind nor2
    inputs {A B}
    outputs Y
    function Y !(A|B)
    drive 1
    storage Y
    state n00 -inputs {A 0 B 0} -holds {Y 1}
    state n01 -inputs {A 0 B 1} -holds {Y 0}
    state n10 -inputs {A 1 B 0} -holds {Y 0}
    state n11 -inputs {A 1 B 1} -holds {Y 0}
    strike n00 Y -expect flip
    strike n01 Y -expect flip
    strike n10 Y -expect flip
    strike n11 Y -expect flip
}

cell amber_buf_1 {
    netlist amber_buf_1.sp
    kind buffer
    inputs A
    outputs Y
    function Y A
    drive 1
    storage {N Y}
    state a0 -inputs {A 0} -holds {N 1 Y 0}
    state a1 -inputs {A 1} -holds {N 0 Y 1}
    strike a0 N -expect flip
    strike a0 Y -expect flip
    strike a1 N -expect flip
    strike a1 Y -expect flip
}
