Subcircuit nodes and device currents for the raw-file reader
.subckt stage in out
r1 in mid 10k
r2 mid out 10k
.ends stage
vin in 0 pulse(0 1 0 1n 1n 1u 2u) ac 1
xmod in out stage
rload out 0 20k
.control
set num_threads=1
save xmod.mid out @r.xmod.r1[i] i(vin)
tran 0.5u 2u 0 0.5u
set filetype=binary
write names_tran_binary.raw xmod.mid out @r.xmod.r1[i] i(vin)
set filetype=ascii
write names_tran_ascii.raw xmod.mid out @r.xmod.r1[i] i(vin)
ac dec 2 1k 1meg
write names_ac_ascii.raw xmod.mid out
set filetype=binary
write names_ac_binary.raw xmod.mid out
.endc
.end
