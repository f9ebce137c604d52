* loads of a made-up filter level, for the wire_loads test (values chosen by hand)
.subckt flt a1p a1n b1p b1n vss
Cw_a1p a1p vss 5f
Cw_a1n a1n vss 3f ; unequal sides
Cw_g_a1p a1p vss 4f
Cw_b1p b1p vss 0.002p
Cw_x a1p b1p 7f
Cw_ib ib vss 1f
XCc b1p b1n cap_cmim w=11.2u l=11.2u
.ends flt
