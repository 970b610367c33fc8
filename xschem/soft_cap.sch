v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=drain}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=damp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=drain}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
T {about 60 fF, tuned with the extracted drain for a soft turn-on} 20 -10 0 0 0.2 0.2 {}
T {DAMPING} 300 -120 0 0 0.2 0.2 {}
T {Once switching stops, the choke and tank energy rings the drain to about 2.2 V.
While en is low, Cdamp holds that ring near the normal class-E peak.} 300 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cdamp W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=drain}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=damp_node}
T {about 1 pF, several times the whole drain capacitance} 320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Mdamp L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l7 lab=damp}
C {lab_pin.sym} 320 120 0 0 {name=l8 lab=damp_node}
C {lab_pin.sym} 320 180 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 320 150 0 0 {name=l10 lab=vss}
T {about 650 ohm on, which also damps the ring; off, Cdamp floats on its bottom plate} 340 140 0 0 0.2 0.2 {}
