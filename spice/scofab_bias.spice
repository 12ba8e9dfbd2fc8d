.subckt scofab_bias vdd vss en settle vbn vbp vbcn vbcp vbt vcm

* INPUT INVERTERS
xpi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni2 eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BETA MULTIPLIER
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ vbp reference device
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ vbn reference device
xmn2 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ K = 4
xrb ns vss vss sky130_fd_pr__res_high_po w=0.35 l=8.0                                    $ sets 10 uA at tt

* START-UP
xms1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up, about 0.3 uA
xms2 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms4 vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
xmc1 vbp eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc2 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc3 vbt eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc4 vbcp eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc5 vbcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VGS OVER R
* The resistor current is taken as the difference of two mirrored currents, because a
* follower stacked on a pfet diode has no headroom with pfet thresholds near 1 V.
xpd ctat vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd ctat ctat vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48  $ wide, weak inversion for a steep Vgs
xrc ctat vss vss sky130_fd_pr__res_high_po w=0.35 l=88                                       $ sets vbt to 10 uA at tt
xpe sum vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xme1 sum ctat vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 8/10 of xmd, sets the PTAT share
xme2 sum sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* TEMPERATURE-COMPENSATED OUTPUT
* The vbt diode is cascoded by vbcp like every user of vbt, so a cascoded w=4 l=1 copy
* passes the sum current at the same drain voltage as the reference device.
xpt tc vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptc vbt vbcp tc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt vbt sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3   $ 3/2 of the sum diode

* CASCODE GATES
xpc vbcp vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc vbcp sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
xpn vbcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VCM REFERENCE
xpr top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 top vref vss sky130_fd_pr__res_high_po w=0.35 l=94.6
xr2 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=85.4

* VCM BUFFER
xna ota0 vcm tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb ota1 vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa ota0 ota0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb ota1 ota0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntl tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo vcm ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ 8x xpa, 40 uA
xno vcm vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74    $ 40 uA, sinks up to that
xrz ota1 zero vss sky130_fd_pr__res_high_po w=0.35 l=2
xcc zero vcm sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcd1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE LOADS
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
cw_vbt vbt vss 20f
cw_vbcp vbcp vss 20f
cw_vbcn vbcn vss 20f
cw_vcm vcm vss 30f
.ends scofab_bias
