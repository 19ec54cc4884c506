* sine -- coherent sine at fs x 11/128
.control
save v(outp) v(outn) v(clk) i(vdd)
tran 20p 6.75e-07 0 100p
rusage
.endc
.end
