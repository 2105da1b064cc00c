  sg13g2_dlhq_1 hold_a (
    .D(d),
