v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -30 -140 -30 {lab=IREF}
N -80 30 -140 30 {lab=VCASC}
N 80 0 140 0 {lab=IREF,OUT1,OUT2}
N 0 80 0 120 {lab=VSS}
N 0 -80 0 -120 {lab=VSS}
N 0 120 200 120 {lab=VSS}
N 200 40 200 120 {lab=VSS}
C {iopin.sym} -140 -30 0 0 {name=p1 lab=IREF}
C {iopin.sym} 300 -60 0 0 {name=p2 lab=OUT1}
C {iopin.sym} 300 -30 0 0 {name=p3 lab=OUT2}
C {ipin.sym} -140 30 0 0 {name=p4 lab=VCASC}
C {iopin.sym} 0 120 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} 140 0 0 1 {name=l1 lab=IREF,OUT1,OUT2}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=VSS}
C {agora_mirror.sym} 0 0 0 0 {name=x1 type=nmos w=4 l=2 wc=4 lc=1 ratio=1,4,4 dummies=1 sensitive=1 diode=reference ties=auto}
C {agora_ring.sym} 200 0 0 0 {name=x2 kind=substrate width=0.5}
