.subckt scofab_counter clk p0 p1 p2 p3 s mc fb rst vdd vss

* INPUT INVERTERS
xinp0 p0 pb0 vdd vss scofab_counter_inv
xinp1 p1 pb1 vdd vss scofab_counter_inv
xinp2 p2 pb2 vdd vss scofab_counter_inv
xinp3 p3 pb3 vdd vss scofab_counter_inv
xins s sb vdd vss scofab_counter_inv
xinrst rst rstb vdd vss scofab_counter_inv
xbp0 pb0 pi0 vdd vss scofab_counter_inv
xbp1 pb1 pi1 vdd vss scofab_counter_inv
xbp2 pb2 pi2 vdd vss scofab_counter_inv
xbp3 pb3 pi3 vdd vss scofab_counter_inv
xbrst rstb rsti vdd vss scofab_counter_inv

* CLOCK DRIVERS
* The flip-flops act on clk falling, at the ring edge where the prescaler has just sampled mc, so a new mc
* has two ring periods to settle before its next sample instead of one.
xpck ck clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ six flip-flops' transmission gates and the second stage
xnck ck clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpckb ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnckb ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* TERMINAL COUNT, STATE 1
xo123 cb1 cb2 cb3 o123 vdd vss scofab_counter_nand3
xn123 c1 c2 c3 n123 vdd vss scofab_counter_nor3
xtc cb0 o123 tc vdd vss scofab_counter_nor2
xtcb c0 n123 tcb vdd vss scofab_counter_nand2

* BORROWS
xt2 c0 c1 t2 vdd vss scofab_counter_nor2
xt2b cb0 cb1 t2b vdd vss scofab_counter_nand2
xt3 c0 c1 c2 t3 vdd vss scofab_counter_nor3
xt3b cb0 cb1 cb2 t3b vdd vss scofab_counter_nand3

* DECREMENT
xx1 c1 cb0 cb1 c0 x1 vdd vss scofab_counter_aoi22
xx2 c2 t2 cb2 t2b x2 vdd vss scofab_counter_aoi22
xx3 c3 t3 cb3 t3b x3 vdd vss scofab_counter_aoi22

* LOAD P AT STATE 1
xd0 tc pi0 tcb cb0 db0 vdd vss scofab_counter_aoi22
xd1 tc pi1 tcb x1 db1 vdd vss scofab_counter_aoi22
xd2 tc pi2 tcb x2 db2 vdd vss scofab_counter_aoi22
xd3 tc pi3 tcb x3 db3 vdd vss scofab_counter_aoi22

* STATE, STORED INVERTED
* Reset leaves the count at 1, so the first clock edge after release loads P and raises fb.
xff0 db0 cb0 c0 ck ckb rsti rstb vdd vss scofab_counter_dffr
xff1 db1 cb1 c1 ck ckb rsti rstb vdd vss scofab_counter_dffs
xff2 db2 cb2 c2 ck ckb rsti rstb vdd vss scofab_counter_dffs
xff3 db3 cb3 c3 ck ckb rsti rstb vdd vss scofab_counter_dffs

* MODULUS CONTROL
xmcd sb tcb mcd vdd vss scofab_counter_nor2
xffmc mcd mc mcb ck ckb rsti rstb vdd vss scofab_counter_dffr

* FEEDBACK RETIMING
xfffb tc fbi fbib ck ckb rsti rstb vdd vss scofab_counter_dffr
xpfb1 fbn fbi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ fanout of about 3.7 into the driver
xnfb1 fbn fbi vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpfb2 fb fbn vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58   $ detector and sampler inputs, with the edge of the reference buffer's 8 um driver on its larger load
xnfb2 fb fbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.7975 as=0.7975 pd=6.08 ps=6.08

* WIRE LOADS
cw_ck ck vss 4f
cw_ckb ckb vss 4f
cw_tc tc vss 2f
cw_tcb tcb vss 2f
cw_c0 c0 vss 2f
cw_cb0 cb0 vss 2f
cw_c1 c1 vss 2f
cw_cb1 cb1 vss 2f
cw_c2 c2 vss 1f
cw_cb2 cb2 vss 1f
cw_c3 c3 vss 1f
cw_cb3 cb3 vss 1f
cw_mc mc vss 2f
cw_fb fb vss 2f
.ends scofab_counter

.subckt scofab_counter_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static inputs and local loads
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends scofab_counter_inv

.subckt scofab_counter_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends scofab_counter_nand2

.subckt scofab_counter_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ three in series
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends scofab_counter_nand3

.subckt scofab_counter_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two in series
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends scofab_counter_nor2

.subckt scofab_counter_nor3 a b c y vdd vss
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ three in series
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc y c mid2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends scofab_counter_nor3

.subckt scofab_counter_aoi22 a1 a2 b1 b2 y vdd vss
xpa1 mid a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two in series
xpa2 mid a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 y b1 mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 y b2 mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna1 y a1 na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
xna2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1 y b1 nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends scofab_counter_aoi22

.subckt scofab_counter_dffr d q qb ck ckb rst rstb vdd vss
xn1 d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ master input, open while ck is low
xp1 d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpm1 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm2 m2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm1 m2 m1 mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm2 mid1 rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmf mf m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keepers stay weak so the transmission gates overwrite them
xnmf mf m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 mf ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 mf ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ slave input, open while ck is high
xp3 m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xps1 mid2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps2 q rst mid2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns1 q s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns2 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpsf qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsf qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 qb ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 qb ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends scofab_counter_dffr

.subckt scofab_counter_dffs d q qb ck ckb rst rstb vdd vss
xn1 d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ master input, open while ck is low
xp1 d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpm1 mid1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm2 m2 rst mid1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm1 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnm2 m2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpmf mf m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ keepers stay weak so the transmission gates overwrite them
xnmf mf m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 mf ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 mf ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ slave input, open while ck is high
xp3 m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xps1 q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps2 q rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 q s1 mid2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns2 mid2 rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsf qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsf qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 qb ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 qb ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends scofab_counter_dffs
