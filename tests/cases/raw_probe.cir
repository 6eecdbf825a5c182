* Raw reader probe: RC low-pass, transient and AC
va a 0 dc 0 sin(0 1 1g) ac 1
r1 a b 1k
c1 b 0 1p

.control
tran 50p 2n
ac dec 5 1meg 10g

* Write each plot to a binary file and to an ASCII file
set filetype=binary
setplot tran1
write raw_probe_binary.raw v(a) v(b)
set appendwrite
setplot ac1
write raw_probe_binary.raw v(b) i(va)
unset appendwrite

set filetype=ascii
setplot tran1
write raw_probe_ascii.raw v(a) v(b)
set appendwrite
setplot ac1
write raw_probe_ascii.raw v(b) i(va)
.endc
.end
