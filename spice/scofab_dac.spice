.subckt scofab_dac_steer in src vcd idac vdd vss

* INPUT INVERTERS
xpi1 nb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni1 nb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 pb nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni2 pb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CASCODE AND STEERING
xc sw vcd src vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xso idac nb sw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd vss pb sw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ dump switch, keeps the source running
.ends scofab_dac_steer

.subckt scofab_dac_unit in vgd vcd idac vdd vss
* Parallel devices are one instance with m and mult both set to their count. m repeats the device,
* junctions included, and the kit divides its mismatch by sqrt(mult), so the bin and the group's
* sigma stay as drawn. A wider device or more fingers falls in another bin of the kit.
xs src vgd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4   $ sigma about 0.6 % a unit
xsteer in src vcd idac vdd vss scofab_dac_steer
.ends scofab_dac_unit

.subckt scofab_dac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4 vbt vbcp settle idac vdd vss

* REFERENCE
xpr rs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA from vbt
xprc nref vbcp rs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=11 m=11   $ 11 in, 6 out to vgd
xnm vgd nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6
* The diode is cascoded like the units, so its sources sit at the units' drain voltage.
xgd gdc vgd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=16 m=16   $ 4 units, so a unit passes 1.36 uA
xgc vgd vcd gdc vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=4 m=4

* CASCODE GATE
xnv vcd nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
xcd vcd vcd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ leaves about 0.4 V across the unit sources

* OFFSET
xos os vbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=9 m=9
xoc idac vbcp os vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=9 m=9
xfix0 vdd vgd vcd idac vdd vss scofab_dac_unit   $ with the nine vbt copies, 93 uA at code 0
xfix1 vdd vgd vcd idac vdd vss scofab_dac_unit

* THERMOMETER UNITS
xu0 therm0 vgd vcd idac vdd vss scofab_dac_unit
xu1 therm1 vgd vcd idac vdd vss scofab_dac_unit
xu2 therm2 vgd vcd idac vdd vss scofab_dac_unit
xu3 therm3 vgd vcd idac vdd vss scofab_dac_unit
xu4 therm4 vgd vcd idac vdd vss scofab_dac_unit
xu5 therm5 vgd vcd idac vdd vss scofab_dac_unit
xu6 therm6 vgd vcd idac vdd vss scofab_dac_unit
xu7 therm7 vgd vcd idac vdd vss scofab_dac_unit
xu8 therm8 vgd vcd idac vdd vss scofab_dac_unit
xu9 therm9 vgd vcd idac vdd vss scofab_dac_unit
xu10 therm10 vgd vcd idac vdd vss scofab_dac_unit
xu11 therm11 vgd vcd idac vdd vss scofab_dac_unit
xu12 therm12 vgd vcd idac vdd vss scofab_dac_unit
xu13 therm13 vgd vcd idac vdd vss scofab_dac_unit
xu14 therm14 vgd vcd idac vdd vss scofab_dac_unit
xu15 therm15 vgd vcd idac vdd vss scofab_dac_unit
xu16 therm16 vgd vcd idac vdd vss scofab_dac_unit
xu17 therm17 vgd vcd idac vdd vss scofab_dac_unit
xu18 therm18 vgd vcd idac vdd vss scofab_dac_unit
xu19 therm19 vgd vcd idac vdd vss scofab_dac_unit
xu20 therm20 vgd vcd idac vdd vss scofab_dac_unit
xu21 therm21 vgd vcd idac vdd vss scofab_dac_unit
xu22 therm22 vgd vcd idac vdd vss scofab_dac_unit
xu23 therm23 vgd vcd idac vdd vss scofab_dac_unit
xu24 therm24 vgd vcd idac vdd vss scofab_dac_unit
xu25 therm25 vgd vcd idac vdd vss scofab_dac_unit
xu26 therm26 vgd vcd idac vdd vss scofab_dac_unit
xu27 therm27 vgd vcd idac vdd vss scofab_dac_unit
xu28 therm28 vgd vcd idac vdd vss scofab_dac_unit
xu29 therm29 vgd vcd idac vdd vss scofab_dac_unit
xu30 therm30 vgd vcd idac vdd vss scofab_dac_unit

* BINARY BITS
xb4s b4src vgd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2   $ half a unit
xb4 bin4 b4src vcd idac vdd vss scofab_dac_steer
xb3s0 b3src vgd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ quarter unit
xb3 bin3 b3src vcd idac vdd vss scofab_dac_steer
* Bits 2 to 0 are stacks of the unit device. The wells of the marked devices are tied to
* their own sources, which trims the stack's shortfall to within 1 % at every corner.
xb2s0 b2n1 vgd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2   $ 4 in series of 2 in parallel
xb2s1 b2n2 vgd b2n1 b2n1 sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2   $ own well
xb2s2 b2n3 vgd b2n2 b2n2 sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2   $ own well
xb2s3 b2src vgd b2n3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=2 m=2
xb2 bin2 b2src vcd idac vdd vss scofab_dac_steer
xb1s0 b1n1 vgd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 4 in series
xb1s1 b1n2 vgd b1n1 b1n1 sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ own well
xb1s2 b1n3 vgd b1n2 b1n2 sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ own well
xb1s3 b1src vgd b1n3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb1 bin1 b1src vcd idac vdd vss scofab_dac_steer
xb0s0 b0n1 vgd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 8 in series
xb0s1 b0n2 vgd b0n1 b0n1 sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ own well
xb0s2 b0n3 vgd b0n2 b0n2 sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ own well
xb0s3 b0n4 vgd b0n3 b0n3 sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ own well
xb0s4 b0n5 vgd b0n4 b0n4 sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ own well
xb0s5 b0n6 vgd b0n5 b0n5 sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ own well
xb0s6 b0n7 vgd b0n6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb0s7 b0src vgd b0n7 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb0 bin0 b0src vcd idac vdd vss scofab_dac_steer

* WIRE LOADS
cw_idac idac vss 60f
cw_vgd vgd vss 40f
cw_vcd vcd vss 40f
.ends scofab_dac
