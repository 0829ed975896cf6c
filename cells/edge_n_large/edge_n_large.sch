v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {agora_pair.sym} 0 0 0 0 {name=x1 type=nmos w=38.9 l=3.03 nf=4 pattern=centroid rows=2 dummies=1 sensitive=1 ties=auto}
C {agora_pair.sym} 400 0 0 0 {name=x2 type=nmos w=256 l=2 nf=32 pattern=centroid rows=4 dummies=1 sensitive=1 ties=auto}
C {agora_pair.sym} 800 0 0 0 {name=x3 type=nmos w=20 l=1 nf=4 pattern=interdigitated rows=1 dummies=1 sensitive=1 ties=1}
C {agora_mirror.sym} 1200 0 0 0 {name=x4 type=nmos w=40 l=2 wc=40 lc=1 ratio=1,4,4 dummies=1 sensitive=1 diode=reference ties=auto}
C {agora_ring.sym} 1600 0 0 0 {name=x5 kind=substrate width=0.5}
C {agora_ring.sym} 1800 0 0 0 {name=x6 kind=substrate width=0.5}
C {agora_ring.sym} 2000 0 0 0 {name=x7 kind=substrate width=0.5}
C {agora_ring.sym} 2200 0 0 0 {name=x8 kind=substrate width=0.5}
C {agora_pair.sym} 2800 0 0 0 {name=x9 type=nmos w=2.4 l=0.45 nf=4 pattern=interdigitated rows=1 dummies=0 sensitive=1 ties=1}
C {agora_ring.sym} 3000 0 0 0 {name=x10 kind=substrate width=0.5}
C {lab_pin.sym} 1600 40 0 0 {name=r5 lab=VSS}
C {lab_pin.sym} 1800 40 0 0 {name=r6 lab=VSS}
C {lab_pin.sym} 2000 40 0 0 {name=r7 lab=VSS}
C {lab_pin.sym} 2200 40 0 0 {name=r8 lab=VSS}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=GA1}
C {lab_pin.sym} -80 30 0 0 {name=l2 lab=GB1}
C {lab_pin.sym} 80 -30 0 0 {name=l3 lab=DA1}
C {lab_pin.sym} 80 30 0 0 {name=l4 lab=DB1}
C {lab_pin.sym} 0 -80 0 0 {name=l5 lab=S1}
C {lab_pin.sym} 0 80 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=GA2}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=GB2}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=DA2}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=DB2}
C {lab_pin.sym} 400 -80 0 0 {name=l11 lab=S2}
C {lab_pin.sym} 400 80 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=GA3}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=GB3}
C {lab_pin.sym} 880 -30 0 0 {name=l15 lab=DA3}
C {lab_pin.sym} 880 30 0 0 {name=l16 lab=DB3}
C {lab_pin.sym} 800 -80 0 0 {name=l17 lab=S3}
C {lab_pin.sym} 800 80 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1120 -30 0 0 {name=l19 lab=G4}
C {lab_pin.sym} 1120 30 0 0 {name=l20 lab=C4}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=G4,D4B,D4C}
C {lab_pin.sym} 1200 80 0 0 {name=l22 lab=S4}
C {lab_pin.sym} 1200 -80 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2720 -30 0 0 {name=m1 lab=GA5}
C {lab_pin.sym} 2720 30 0 0 {name=m2 lab=GB5}
C {lab_pin.sym} 2880 -30 0 0 {name=m3 lab=DA5}
C {lab_pin.sym} 2880 30 0 0 {name=m4 lab=DB5}
C {lab_pin.sym} 2800 -80 0 0 {name=m5 lab=S5}
C {lab_pin.sym} 2800 80 0 0 {name=m6 lab=VSS}
C {lab_pin.sym} 3000 40 0 0 {name=m7 lab=VSS}
C {ipin.sym} 100 400 0 0 {name=p1 lab=GA1}
C {ipin.sym} 200 400 0 0 {name=p2 lab=GB1}
C {iopin.sym} 300 400 0 0 {name=p3 lab=DA1}
C {iopin.sym} 400 400 0 0 {name=p4 lab=DB1}
C {iopin.sym} 500 400 0 0 {name=p5 lab=S1}
C {ipin.sym} 600 400 0 0 {name=p6 lab=GA2}
C {ipin.sym} 700 400 0 0 {name=p7 lab=GB2}
C {iopin.sym} 800 400 0 0 {name=p8 lab=DA2}
C {iopin.sym} 900 400 0 0 {name=p9 lab=DB2}
C {iopin.sym} 1000 400 0 0 {name=p10 lab=S2}
C {ipin.sym} 1100 400 0 0 {name=p11 lab=GA3}
C {ipin.sym} 1200 400 0 0 {name=p12 lab=GB3}
C {iopin.sym} 1300 400 0 0 {name=p13 lab=DA3}
C {iopin.sym} 1400 400 0 0 {name=p14 lab=DB3}
C {iopin.sym} 1500 400 0 0 {name=p15 lab=S3}
C {iopin.sym} 1600 400 0 0 {name=p16 lab=G4}
C {ipin.sym} 1700 400 0 0 {name=p17 lab=C4}
C {iopin.sym} 1800 400 0 0 {name=p18 lab=S4}
C {iopin.sym} 1900 400 0 0 {name=p19 lab=D4B}
C {iopin.sym} 2000 400 0 0 {name=p20 lab=D4C}
C {ipin.sym} 2400 500 0 0 {name=q1 lab=GA5}
C {ipin.sym} 2500 500 0 0 {name=q2 lab=GB5}
C {iopin.sym} 2600 500 0 0 {name=q3 lab=DA5}
C {iopin.sym} 2700 500 0 0 {name=q4 lab=DB5}
C {iopin.sym} 2800 500 0 0 {name=q5 lab=S5}
C {iopin.sym} 2100 400 0 0 {name=p21 lab=VSS}
