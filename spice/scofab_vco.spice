.subckt scofab_vco idac vprop vcm band0 band1 band2 en vbn vbp out outb vdd vss

* INPUT INVERTERS
xnband0_1 band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static, minimum size
xpband0_1 band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnband0_2 band0_i band0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the six switch gates of its bit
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
xndiode idac idac vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ wide for a low overdrive, so the ring sinks stay saturated
xnoffset0 idac vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 3 x 10 uA off the DAC current widens each band to about +-19 %
xnoffset1 idac vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoffset2 idac vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpass idac en_i vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ opens the mirror in standby
xnclamp vn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnleg vp vn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ 1:1 copy into the pfet diode
xpdiode vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ same density as the ring sources
xpclamp vp en_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRANSCONDUCTOR
xntaila sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA constant-gm unit a side
xntailb sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpaira ga vprop sa vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ wide, so the gain is set mostly by rdeg
xnpairb vdd vcm sb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrdeg sa sb vss sky130_fd_pr__res_high_po w=0.35 l=24   $ about 25 kOhm, sets Kvp/f near 0.4 /V
xpload ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpcopy idac ga vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ adds the vprop side current to the DAC current

* RING
xnsink1 ns1 vn vss vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.5 nf=4 ad=5.0025 as=7.5037 pd=35.66 ps=53.49   $ 1.73 x the diode current a stage, 0.5 um for flicker noise
xpsource1 ps1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=103.5 l=0.5 nf=12 ad=15.0075 as=17.5087 pd=106.98 ps=124.81
xna1 a1 a3 ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ minimum length for the 1.3 GHz top band
xpa1 a1 a3 ps1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepa1 a1 b1 ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ keeper at 1/8 of the inverter holds the halves opposite
xpkeepa1 a1 b1 ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1 b1 b3 ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1 b1 b3 ps1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepb1 b1 a1 ns1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkeepb1 b1 a1 ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsink2 ns2 vn vss vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.5 nf=4 ad=5.0025 as=7.5037 pd=35.66 ps=53.49
xpsource2 ps2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=103.5 l=0.5 nf=12 ad=15.0075 as=17.5087 pd=106.98 ps=124.81
xna2 a2 a1 ns2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa2 a2 a1 ps2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepa2 a2 b2 ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkeepa2 a2 b2 ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 b2 b1 ns2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2 b2 b1 ps2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepb2 b2 a2 ns2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkeepb2 b2 a2 ps2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsink3 ns3 vn vss vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.5 nf=4 ad=5.0025 as=7.5037 pd=35.66 ps=53.49
xpsource3 ps3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=103.5 l=0.5 nf=12 ad=15.0075 as=17.5087 pd=106.98 ps=124.81
xna3 a3 a2 ns3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa3 a3 a2 ps3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepa3 a3 b3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkeepa3 a3 b3 ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb3 b3 b2 ns3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb3 b3 b2 ps3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnkeepb3 b3 a3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkeepb3 b3 a3 ps3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnstop a1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ en low holds a1 low, so the ring stops in a known state

* BAND BANK
xnswitcha1_0 a1 band0_i a1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ series switch, so an open bit leaves no floating plate swinging on the node
xca1_0 a1_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5   $ 5.4 fF
xnswitcha1_1 a1 band1_i a1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca1_1 a1_1 vss sky130_fd_pr__cap_mim_m3_1 w=3.15 l=1.5   $ 10.9 fF
xnswitcha1_2 a1 band2_i a1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca1_2 a1_2 vss sky130_fd_pr__cap_mim_m3_1 w=6.45 l=1.5   $ 21.8 fF
xnswitchb1_0 b1 band0_i b1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1_0 b1_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xnswitchb1_1 b1 band1_i b1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb1_1 b1_1 vss sky130_fd_pr__cap_mim_m3_1 w=3.15 l=1.5
xnswitchb1_2 b1 band2_i b1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb1_2 b1_2 vss sky130_fd_pr__cap_mim_m3_1 w=6.45 l=1.5
xnswitcha2_0 a2 band0_i a2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca2_0 a2_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xnswitcha2_1 a2 band1_i a2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca2_1 a2_1 vss sky130_fd_pr__cap_mim_m3_1 w=3.15 l=1.5
xnswitcha2_2 a2 band2_i a2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca2_2 a2_2 vss sky130_fd_pr__cap_mim_m3_1 w=6.45 l=1.5
xnswitchb2_0 b2 band0_i b2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb2_0 b2_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xnswitchb2_1 b2 band1_i b2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2_1 b2_1 vss sky130_fd_pr__cap_mim_m3_1 w=3.15 l=1.5
xnswitchb2_2 b2 band2_i b2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2_2 b2_2 vss sky130_fd_pr__cap_mim_m3_1 w=6.45 l=1.5
xnswitcha3_0 a3 band0_i a3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca3_0 a3_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xnswitcha3_1 a3 band1_i a3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca3_1 a3_1 vss sky130_fd_pr__cap_mim_m3_1 w=3.15 l=1.5
xnswitcha3_2 a3 band2_i a3_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca3_2 a3_2 vss sky130_fd_pr__cap_mim_m3_1 w=6.45 l=1.5
xnswitchb3_0 b3 band0_i b3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb3_0 b3_0 vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xnswitchb3_1 b3 band1_i b3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb3_1 b3_1 vss sky130_fd_pr__cap_mim_m3_1 w=3.15 l=1.5
xnswitchb3_2 b3 band2_i b3_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb3_2 b3_2 vss sky130_fd_pr__cap_mim_m3_1 w=6.45 l=1.5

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
cw_outb outb vss 5f
.ends
