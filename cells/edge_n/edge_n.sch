v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 80 -30 {lab=D0}
N -40 0 -100 0 {lab=G0}
N 20 30 80 30 {lab=S0}
N 20 0 60 0 {lab=VSS}
N 380 -30 440 -30 {lab=DA1}
N 380 30 440 30 {lab=DB1}
N 220 -30 160 -30 {lab=GA1}
N 220 30 160 30 {lab=GB1}
N 300 -80 300 -120 {lab=S1}
N 300 80 300 120 {lab=VSS}
N 680 -30 740 -30 {lab=DA2}
N 680 30 740 30 {lab=DB2}
N 520 -30 460 -30 {lab=GA2}
N 520 30 460 30 {lab=GB2}
N 600 -80 600 -120 {lab=S2}
N 600 80 600 120 {lab=VSS}
N 850 40 850 120 {lab=VSS}
N 990 40 990 120 {lab=VSS}
N 1130 40 1130 120 {lab=VSS}
N 1270 40 1270 120 {lab=VSS}
C {iopin.sym} 80 -30 0 0 {name=p1 lab=D0}
C {ipin.sym} -100 0 0 0 {name=p2 lab=G0}
C {iopin.sym} 80 30 0 0 {name=p3 lab=S0}
C {iopin.sym} 440 -30 0 0 {name=p4 lab=DA1}
C {iopin.sym} 440 30 0 0 {name=p5 lab=DB1}
C {ipin.sym} 160 -30 0 0 {name=p6 lab=GA1}
C {ipin.sym} 160 30 0 0 {name=p7 lab=GB1}
C {iopin.sym} 300 -120 0 0 {name=p8 lab=S1}
C {iopin.sym} 740 -30 0 0 {name=p9 lab=DA2}
C {iopin.sym} 740 30 0 0 {name=p10 lab=DB2}
C {ipin.sym} 460 -30 0 0 {name=p11 lab=GA2}
C {ipin.sym} 460 30 0 0 {name=p12 lab=GB2}
C {iopin.sym} 600 -120 0 0 {name=p13 lab=S2}
C {ipin.sym} 1420 -30 0 0 {name=p31 lab=GA3}
C {ipin.sym} 1420 30 0 0 {name=p32 lab=GB3}
C {iopin.sym} 1580 -30 0 0 {name=p33 lab=DA3}
C {iopin.sym} 1580 30 0 0 {name=p34 lab=DB3}
C {iopin.sym} 1500 -80 0 0 {name=p35 lab=S3}
C {iopin.sym} 1720 -30 0 0 {name=p36 lab=G4}
C {ipin.sym} 1720 30 0 0 {name=p37 lab=C4}
C {iopin.sym} 1800 80 0 0 {name=p38 lab=S4}
C {iopin.sym} 2000 160 0 0 {name=p39 lab=D4A}
C {iopin.sym} 2000 190 0 0 {name=p40 lab=D4B}
C {iopin.sym} 2000 220 0 0 {name=p41 lab=D4C}
C {iopin.sym} 2020 -30 0 0 {name=p42 lab=G5}
C {ipin.sym} 2020 30 0 0 {name=p43 lab=C5}
C {iopin.sym} 2100 80 0 0 {name=p44 lab=S5}
C {iopin.sym} 2300 160 0 0 {name=p45 lab=D5B}
C {iopin.sym} 850 120 0 0 {name=p14 lab=VSS}
C {lab_pin.sym} 60 0 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 300 120 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 600 120 0 0 {name=l3 lab=VSS}
C {agora_device.sym} 0 0 0 0 {name=x1 type=nmos w=0.3 l=0.45 nf=1 sensitive=0}
C {agora_pair.sym} 300 0 0 0 {name=x2 type=nmos w=1.2 l=0.45 nf=4 pattern=centroid rows=2 dummies=0 sensitive=0 ties=auto}
C {agora_pair.sym} 600 0 0 0 {name=x3 type=nmos w=1.8 l=0.45 nf=6 pattern=interdigitated rows=1 dummies=2 sensitive=0 ties=auto}
C {agora_ring.sym} 850 0 0 0 {name=x4 kind=substrate width=0.5}
C {lab_pin.sym} 990 120 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 1130 120 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 1270 120 0 0 {name=l6 lab=VSS}
C {agora_ring.sym} 990 0 0 0 {name=x5 kind=substrate width=0.5}
C {agora_ring.sym} 1130 0 0 0 {name=x6 kind=substrate width=0.5}
C {agora_ring.sym} 1270 0 0 0 {name=x7 kind=substrate width=0.5}
C {lab_pin.sym} 1500 80 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 1880 0 0 1 {name=l8 lab=D4A,D4B,D4C}
C {lab_pin.sym} 1800 -80 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 2180 0 0 1 {name=l10 lab=G5,D5B}
C {lab_pin.sym} 2100 -80 0 0 {name=l11 lab=VSS}
C {agora_pair.sym} 1500 0 0 0 {name=x8 type=nmos w=2.4 l=0.45 nf=8 pattern=centroid rows=4 dummies=2 sensitive=0 ties=auto}
C {agora_mirror.sym} 1800 0 0 0 {name=x9 type=nmos w=0.6 l=0.45 wc=0.6 lc=0.45 ratio=2,1,1 dummies=0 sensitive=0 diode=none ties=auto}
C {agora_mirror.sym} 2100 0 0 0 {name=x10 type=nmos w=1 l=0.45 wc=2 lc=3 ratio=3,5 dummies=2 sensitive=0 diode=reference ties=auto}
