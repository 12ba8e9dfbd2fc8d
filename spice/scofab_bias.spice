.subckt scofab_bias_filter line quiet settle_i vss
* One switch across the whole resistor, so only its own junction on the quiet end leaks through the
* resistor (about 60 uV on vbt at ss). The switch carries no DC current once the line has settled,
* so when it opens only its channel charge reaches the capacitor.
xr0 line n1 vss sky130_fd_pr__res_high_po w=0.35 l=200   $ 20 segments of 0.35 by 200 um, about 4.2 MOhm at tt
xr1 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr2 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr3 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr4 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr5 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr6 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr7 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr8 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr9 n9 n10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr10 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr11 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr12 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr13 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr14 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr15 n15 n16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr16 n16 n17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr17 n17 n18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr18 n18 n19 vss sky130_fd_pr__res_high_po w=0.35 l=200
xr19 n19 quiet vss sky130_fd_pr__res_high_po w=0.35 l=200
xsw line settle_i quiet vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ every line sits below 0.95 V, so an nfet alone passes it
.ends scofab_bias_filter

.subckt scofab_bias vdd vss en settle vbn vbp vbcn vbcp vbt vcm

* INPUT INVERTERS
xpi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni2 eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi3 settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni3 settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi4 settle_i settleb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni4 settle_i settleb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BETA MULTIPLIER
xmp1 vbn_diode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ vbp reference device
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 vbn_diode vbn_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ vbn reference device
xmn2 vbp vbn_diode ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ K = 4
xrb ns vss vss sky130_fd_pr__res_high_po w=0.35 l=8.0                                    $ sets 10 uA at tt

* START-UP
xms1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up, about 0.3 uA
xms2 kick vbn_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms4 vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
* On the diode side, because an off clamp's leakage through a filter resistor would shift its line when hot.
xmc1 vbp eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc2 vbn_diode enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc6 vbn_out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc3 vbt_diode eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
xpt tc vbt_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptc vbt_diode vbcp tc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt vbt_diode sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3   $ 3/2 of the sum diode

* VBN OUTPUT
* The filter's capacitor hangs on its own diode, because on xmn1 it slowed the beta multiplier's start to
* microseconds with its few microamps.
xpvn vbn_out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnvn vbn_out vbn_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of xmn1 at the same current

* CASCODE GATES
xpc vbcp vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc vbcp sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
* The pump turns its groups off at their cascode gates, and when off falls those gates, held at vdd,
* share their charge with vbcp. The DAC's cascodes hang on the same line, so without this capacitor vbcp
* rose by about 0.4 V, the DAC current dipped and the ring lost 4.6 to 6.6 ns of phase on each return of
* the pump. It holds the step to about 5 mV.
xcbcp vdd vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=15 m=15   $ 20 pF against about 0.3 pF of cascode gates
xpn vbcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VCM REFERENCE
* Five vbt copies less one vbn copy into res_high_po. The vbn share falls against the resistor's rise with
* temperature, so vcm stays within about 1 % from -40 to 125 C and follows neither vdd nor the resistor's
* spread. 40 uA keeps vref's node near 21 kOhm, so its filter settles in the bias wait.
xpv vtc vbt_diode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5
xpvc vref vbcp vtc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5
xnv vref vbn_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrv vref vss vss sky130_fd_pr__res_high_po w=0.35 l=20.4   $ 0.85 V at tt

* VCM BUFFER
xna ota0 vcm tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb ota1 vref_quiet tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa ota0 ota0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb ota1 ota0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntl tail vbn_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo vcm ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ 8x xpa, 40 uA
xno vcm vbn_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74    $ 40 uA, sinks up to that
xrz ota1 zero vss sky130_fd_pr__res_high_po w=0.35 l=2
xcc zero vcm sky130_fd_pr__cap_mim_m3_1 w=20 l=25
xcd1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* FILTERS
* vbcp is left unfiltered. The pump's trim switches leak into it when off, which a filter resistor
* turns into an offset, and a cascode gate's noise barely reaches the drain current.
* Each line's users sit on the quiet side of a filter near 1.3 to 1.9 kHz. The capacitors
* are MOS gates in inversion at the line's own gate voltage, about 3.5 times the density of MIM, and go
* to the rail that the line's devices are referred to.
xfbt vbt_diode vbt settle_i vss scofab_bias_filter
xcbt vdd vbt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=22 m=22   $ 30 pF, 4.2 MOhm, 1.3 kHz
xfbn vbn_out vbn settle_i vss scofab_bias_filter
xcbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=21 m=21   $ 30 pF, 1.3 kHz
xfv1 vref vref_mid settle_i vss scofab_bias_filter
xfv2 vref_mid vref_quiet settle_i vss scofab_bias_filter
xcv vss vref_quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=7 m=7   $ 10 pF, 8.4 MOhm, 1.9 kHz, small so that vref settles through 21 kOhm as fast as vbt

* WIRE LOADS
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
cw_vbt vbt vss 20f
cw_vbcp vbcp vss 20f
cw_vbcn vbcn vss 20f
cw_vcm vcm vss 30f
.ends scofab_bias
