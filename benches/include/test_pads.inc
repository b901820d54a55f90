* pad and tester capacitance
cpad_tck tck 0 1p
cpad_tdi tdi 0 1p
cpad_ten ten 0 1p
cpad_trst trst_n 0 1p
