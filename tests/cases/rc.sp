rc low-pass for raw file reader cases
* BUILD: ngspice -b rc.sp in this folder
V1 in 0 DC 0 AC 1 PULSE(0 1 1n 0.1n 0.1n 10n 20n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
op
tran 0.5n 8n
ac dec 5 1e6 1e10
noise v(out) V1 dec 5 1e6 1e10
* BINARY
set filetype=binary
write rc_binary.raw op1.all
set appendwrite
write rc_binary.raw tran1.all
write rc_binary.raw ac1.all
setplot noise1
write rc_binary.raw all
unset appendwrite
* ASCII
set filetype=ascii
write rc_ascii.raw op1.all
set appendwrite
write rc_ascii.raw tran1.all
write rc_ascii.raw ac1.all
setplot noise1
write rc_ascii.raw all
.endc
.end
