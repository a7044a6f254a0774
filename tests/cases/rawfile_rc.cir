RC network for the raw-file reader
v1 in 0 pulse(0 1 0 1n 1n 1u 2u) ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set filetype=binary
tran 0.5u 2u 0 0.5u
write rc_tran_binary.raw v(in) v(out)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out)
ac dec 2 1k 1meg
write rc_ac_ascii.raw v(out)
set filetype=binary
write rc_ac_binary.raw v(out)
.endc
.end
