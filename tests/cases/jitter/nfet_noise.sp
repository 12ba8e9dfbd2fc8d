* nfet noise current into a held drain, tt (run by the jitter tests, which write header.spice beside it)
.include header.spice
.subckt cell a b
xn a b b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
vs in 0 dc 1 ac 1
x1 in out cell
vh out 0 0
hs s 0 vh 1
.control
set num_threads=1
set filetype=binary
noise v(s) vs dec 1 1e3 1e6 1
setplot noise1
write nfet_noise.raw frequency onoise.m.x1.xn.msky130_fd_pr__nfet_01v8 onoise.m.x1.xn.msky130_fd_pr__nfet_01v8.1overf
.endc
.end
