.subckt scofab_vco idac vprop vcm band0 band1 band2 en vbn vbp out outb vdd vss

* INPUT INVERTERS
xnband0_1 band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static, minimum size
xpband0_1 band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnband0_2 band0_i band0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the band decoder
xpband0_2 band0_i band0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnband1_1 band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpband1_1 band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnband1_2 band1_i band1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpband1_2 band1_i band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnband2_1 band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpband2_1 band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnband2_2 band2_i band2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpband2_2 band2_i band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen_1 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpen_1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnen_2 en_i en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpen_2 en_i en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT INPUT
xndiode idac idac vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16   $ wide for a low overdrive, so the ring sinks stay saturated
xnoffset idac vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5   $ 5 x 10 uA off the DAC current, rising with temperature against the ring's own rise at a held code
xnpass idac en_i vn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ opens the mirror in standby, wide to keep vn fast at ss and -40 C
xnclamp vn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnleg vp vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ 15:20, the pfet diode carries 4/3 of the input current
xpdiode vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.35 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32   $ same density as the ring sources, 0.35 um so that vp settles in about 1 ns when hot
xpclamp vp en_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRANSCONDUCTOR
* A follower into res_high_po sets the gain, so gm tracks 1/R of the same kind as Rp over corners and
* temperature. Current sources as tails had output conductances near 1/Rdeg that did not track it.
xnprop ga vprop sa vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ near weak inversion at 8.8 uA, so its 1/gm is a small part of rdeg, 1 um for flicker noise
xrdeg sa vss vss sky130_fd_pr__res_high_po w=0.35 l=21   $ about 21 kOhm, sa near 0.19 V, 31 uA/V and 8.8 uA at tt as the former pair gave
xpload ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpcopy idac ga vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ 1:1, adds the follower current to the DAC current

* RING
xnsink1 ns1 vn vss vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.5 nf=4 ad=5.0025 as=7.5037 pd=35.66 ps=53.49   $ 2.3 x the input current a stage, 0.5 um for flicker noise
xpsource1 ps1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=72.45 l=0.35 nf=12 ad=10.5053 as=12.2561 pd=75.48 ps=88.06
xna1 a1 a3 ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ minimum length for the 1.45 GHz top band
xpa1 a1 a3 ps1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepa1 a1 b1 ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ keeper at 1/8 of the inverter holds the halves opposite
xpkeepa1 a1 b1 ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1 b1 b3 ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1 b1 b3 ps1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepb1 b1 a1 ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkeepb1 b1 a1 ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsink2 ns2 vn vss vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.5 nf=4 ad=5.0025 as=7.5037 pd=35.66 ps=53.49
xpsource2 ps2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=72.45 l=0.35 nf=12 ad=10.5053 as=12.2561 pd=75.48 ps=88.06
xna2 a2 a1 ns2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa2 a2 a1 ps2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepa2 a2 b2 ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkeepa2 a2 b2 ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 b2 b1 ns2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2 b2 b1 ps2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepb2 b2 a2 ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkeepb2 b2 a2 ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsink3 ns3 vn vss vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.5 nf=4 ad=5.0025 as=7.5037 pd=35.66 ps=53.49
xpsource3 ps3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=72.45 l=0.35 nf=12 ad=10.5053 as=12.2561 pd=75.48 ps=88.06
xna3 a3 a2 ns3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa3 a3 a2 ps3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepa3 a3 b3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkeepa3 a3 b3 ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb3 b3 b2 ns3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb3 b3 b2 ps3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepb3 b3 a3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkeepb3 b3 a3 ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnstop a1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en low holds a1 low, so the ring stops in a known state

* BAND DECODER
xpbank1_0 bank1 band0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ seven thermometer lines, so each band step adds one graded capacitor
xpbank1_1 bank1 band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbank1_2 bank1 band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbank1_3 bank1 band0_b bank1_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbank1_4 bank1_s1 band1_b bank1_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbank1_5 bank1_s2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbank2_0 bank2 band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbank2_1 bank2 band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbank2_2 bank2 band1_b bank2_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbank2_3 bank2_s1 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpboth10_0 both10 band1_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpboth10_1 both10 band0_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnboth10_2 both10 band1_i both10_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnboth10_3 both10_s1 band0_i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbank3_0 bank3 band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbank3_1 bank3 both10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbank3_2 bank3 band2_b bank3_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbank3_3 bank3_s1 both10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpeither10_0 either10_s1 band1_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpeither10_1 either10 band0_i either10_s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xneither10_2 either10 band1_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xneither10_3 either10 band0_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbank5_0 bank5_s1 band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpbank5_1 bank5 either10 bank5_s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnbank5_2 bank5 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbank5_3 bank5 either10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbank6_0 bank6_s1 band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpbank6_1 bank6 band1_b bank6_s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnbank6_2 bank6 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbank6_3 bank6 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbank7_0 bank7_s1 band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpbank7_1 bank7_s2 band1_b bank7_s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpbank7_2 bank7 band0_b bank7_s2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnbank7_3 bank7 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbank7_4 bank7 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbank7_5 bank7 band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BAND BANK
xnswitcha1_1 a1 bank1 a1_1 vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48   $ series switch, 0.15 um of width a fF, so an open line leaves no plate swinging on the node
xca1_1 a1_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.5   $ 6.4 fF, 17 % a step from the fastest band down
xnswitcha1_2 a1 bank2 a1_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xca1_2 a1_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.5   $ 7.0 fF
xnswitcha1_3 a1 bank3 a1_3 vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xca1_3 a1_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.18 l=1.5   $ 7.7 fF
xnswitcha1_4 a1 band2_i a1_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xca1_4 a1_4 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=1.5   $ 8.4 fF
xnswitcha1_5 a1 bank5 a1_5 vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xca1_5 a1_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=1.5   $ 9.2 fF
xnswitcha1_6 a1 bank6 a1_6 vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xca1_6 a1_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.93 l=1.5   $ 10.1 fF
xnswitcha1_7 a1 bank7 a1_7 vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.15 ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xca1_7 a1_7 vss sky130_fd_pr__cap_mim_m3_1 w=3.21 l=1.5   $ 11.1 fF
xnswitchb1_1 b1 bank1 b1_1 vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xcb1_1 b1_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.5
xnswitchb1_2 b1 bank2 b1_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xcb1_2 b1_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.5
xnswitchb1_3 b1 bank3 b1_3 vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xcb1_3 b1_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.18 l=1.5
xnswitchb1_4 b1 band2_i b1_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcb1_4 b1_4 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=1.5
xnswitchb1_5 b1 bank5 b1_5 vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xcb1_5 b1_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=1.5
xnswitchb1_6 b1 bank6 b1_6 vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xcb1_6 b1_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.93 l=1.5
xnswitchb1_7 b1 bank7 b1_7 vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.15 ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xcb1_7 b1_7 vss sky130_fd_pr__cap_mim_m3_1 w=3.21 l=1.5
xnswitcha2_1 a2 bank1 a2_1 vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xca2_1 a2_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.5
xnswitcha2_2 a2 bank2 a2_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xca2_2 a2_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.5
xnswitcha2_3 a2 bank3 a2_3 vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xca2_3 a2_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.18 l=1.5
xnswitcha2_4 a2 band2_i a2_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xca2_4 a2_4 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=1.5
xnswitcha2_5 a2 bank5 a2_5 vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xca2_5 a2_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=1.5
xnswitcha2_6 a2 bank6 a2_6 vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xca2_6 a2_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.93 l=1.5
xnswitcha2_7 a2 bank7 a2_7 vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.15 ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xca2_7 a2_7 vss sky130_fd_pr__cap_mim_m3_1 w=3.21 l=1.5
xnswitchb2_1 b2 bank1 b2_1 vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xcb2_1 b2_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.5
xnswitchb2_2 b2 bank2 b2_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xcb2_2 b2_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.5
xnswitchb2_3 b2 bank3 b2_3 vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xcb2_3 b2_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.18 l=1.5
xnswitchb2_4 b2 band2_i b2_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcb2_4 b2_4 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=1.5
xnswitchb2_5 b2 bank5 b2_5 vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xcb2_5 b2_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=1.5
xnswitchb2_6 b2 bank6 b2_6 vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xcb2_6 b2_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.93 l=1.5
xnswitchb2_7 b2 bank7 b2_7 vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.15 ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xcb2_7 b2_7 vss sky130_fd_pr__cap_mim_m3_1 w=3.21 l=1.5
xnswitcha3_1 a3 bank1 a3_1 vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xca3_1 a3_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.5
xnswitcha3_2 a3 bank2 a3_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xca3_2 a3_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.5
xnswitcha3_3 a3 bank3 a3_3 vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xca3_3 a3_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.18 l=1.5
xnswitcha3_4 a3 band2_i a3_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xca3_4 a3_4 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=1.5
xnswitcha3_5 a3 bank5 a3_5 vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xca3_5 a3_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=1.5
xnswitcha3_6 a3 bank6 a3_6 vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xca3_6 a3_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.93 l=1.5
xnswitcha3_7 a3 bank7 a3_7 vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.15 ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xca3_7 a3_7 vss sky130_fd_pr__cap_mim_m3_1 w=3.21 l=1.5
xnswitchb3_1 b3 bank1 b3_1 vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xcb3_1 b3_1 vss sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.5
xnswitchb3_2 b3 bank2 b3_2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xcb3_2 b3_2 vss sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.5
xnswitchb3_3 b3 bank3 b3_3 vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xcb3_3 b3_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.18 l=1.5
xnswitchb3_4 b3 band2_i b3_4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xcb3_4 b3_4 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=1.5
xnswitchb3_5 b3 bank5 b3_5 vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34
xcb3_5 b3_5 vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=1.5
xnswitchb3_6 b3 bank6 b3_6 vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xcb3_6 b3_6 vss sky130_fd_pr__cap_mim_m3_1 w=2.93 l=1.5
xnswitchb3_7 b3 bank7 b3_7 vss sky130_fd_pr__nfet_01v8 w=1.66 l=0.15 ad=0.4814 as=0.4814 pd=3.9 ps=3.9
xcb3_7 b3_7 vss sky130_fd_pr__cap_mim_m3_1 w=3.21 l=1.5

* LEVEL RESTORER
xnrestorea ra a3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ light load on the last stage
xprestorea ra a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncrossa ra rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak cross-couple squares up the edges
xpcrossa ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndrivea outb ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the output buffer and the prescaler clock
xpdrivea outb ra vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrestoreb rb b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprestoreb rb b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncrossb rb ra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcrossb rb ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndriveb out rb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdriveb out rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cw_a1 a1 vss 2f
cw_b1 b1 vss 2f
cw_a2 a2 vss 2f
cw_b2 b2 vss 2f
cw_a3 a3 vss 2f
cw_b3 b3 vss 2f
cw_vn vn vss 10f
cw_vp vp vss 10f
cw_out out vss 5f
cw_bank1 bank1 vss 3f
cw_bank2 bank2 vss 3f
cw_bank3 bank3 vss 3f
cw_bank4 band2_i vss 3f
cw_bank5 bank5 vss 3f
cw_bank6 bank6 vss 3f
cw_bank7 bank7 vss 3f
cw_outb outb vss 5f
.ends
