v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -30 -140 -30 {lab=INP}
N -80 30 -140 30 {lab=INN}
N 80 -30 140 -30 {lab=DP}
N 80 30 140 30 {lab=DN}
N 0 -80 0 -120 {lab=TAIL}
N 0 80 0 120 {lab=VSS}
N 0 120 200 120 {lab=VSS}
N 200 40 200 120 {lab=VSS}
C {ipin.sym} -140 -30 0 0 {name=p1 lab=INP}
C {ipin.sym} -140 30 0 0 {name=p2 lab=INN}
C {iopin.sym} 140 -30 0 0 {name=p3 lab=DP}
C {iopin.sym} 140 30 0 0 {name=p4 lab=DN}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=TAIL}
C {iopin.sym} 0 120 0 0 {name=p6 lab=VSS}
C {agora_pair.sym} 0 0 0 0 {name=x1 type=nmos w=8 l=1 nf=4 pattern=centroid rows=2 dummies=1 sensitive=1 ties=auto}
C {agora_ring.sym} 200 0 0 0 {name=x2 kind=substrate width=0.5}
