v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=drain}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=7.6 L=7.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=drain}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
T {about 120 fF, tuned with the class-E network} 20 -10 0 0 0.2 0.2 {}
