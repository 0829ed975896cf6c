v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 80 -30 {lab=D0}
N -40 0 -100 0 {lab=G0}
N 20 30 80 30 {lab=S0}
N 20 0 60 0 {lab=VDD}
N 380 -30 440 -30 {lab=DA1}
N 380 30 440 30 {lab=DB1}
N 220 -30 160 -30 {lab=GA1}
N 220 30 160 30 {lab=GB1}
N 300 -80 300 -120 {lab=S1}
N 300 80 300 120 {lab=VDD}
N 680 -30 740 -30 {lab=DA2}
N 680 30 740 30 {lab=DB2}
N 520 -30 460 -30 {lab=GA2}
N 520 30 460 30 {lab=GB2}
N 600 -80 600 -120 {lab=S2}
N 600 80 600 120 {lab=VDD}
N 850 40 850 120 {lab=VDD}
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
C {iopin.sym} 850 120 0 0 {name=p14 lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 300 120 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 600 120 0 0 {name=l3 lab=VDD}
C {agora_device.sym} 0 0 0 0 {name=x1 type=pmos w=0.3 l=0.4 nf=1 sensitive=0}
C {agora_pair.sym} 300 0 0 0 {name=x2 type=pmos w=0.6 l=0.4 nf=2 pattern=interdigitated dummies=0 sensitive=0}
C {agora_pair.sym} 600 0 0 0 {name=x3 type=pmos w=1.8 l=0.4 nf=6 pattern=interdigitated dummies=2 sensitive=0}
C {agora_ring.sym} 850 0 0 0 {name=x4 kind=nwell width=0.5}
N 990 40 990 120 {lab=VSS}
N 1130 40 1130 120 {lab=VDD}
N 1270 40 1270 120 {lab=VDD}
C {iopin.sym} 990 120 0 0 {name=p15 lab=VSS}
C {agora_ring.sym} 990 0 0 0 {name=x5 kind=substrate width=0.5}
C {lab_pin.sym} 1130 120 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 1270 120 0 0 {name=l5 lab=VDD}
C {agora_ring.sym} 1130 0 0 0 {name=x6 kind=nwell width=0.5}
C {agora_ring.sym} 1270 0 0 0 {name=x7 kind=nwell width=0.5}
