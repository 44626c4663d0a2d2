RC step for the raw-file reader tests
V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1n
.control
tran 10n 5u
write rc_step.raw v(out) v(in)
set filetype=ascii
write rc_step_ascii.raw v(out) v(in)
.endc
.end
