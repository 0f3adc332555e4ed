* rc_raw: 1 kOhm and 1 nF from a 1 V step, five time constants, saved as a binary raw file
Vin in 0 dc 1
R1 in out 1k
C1 out 0 1n
.ic v(out)=0
.control
tran 10n 5u 4u 10n uic
write state.raw
.endc
.end
