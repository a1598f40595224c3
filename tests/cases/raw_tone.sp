raw file writer for the reader tests
* 10 MHz tone of 0.5 V peak into an RC divider, written binary and ASCII
vin in 0 sin(0 0.5 10meg)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 1n 200n 0 1n
linearize
write tone_binary.raw v(in) v(out)
set filetype=ascii
write tone_ascii.raw v(in) v(out)
.endc
.end
