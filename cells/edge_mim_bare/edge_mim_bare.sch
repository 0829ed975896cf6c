v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -120 {lab=T1}
N 0 60 0 120 {lab=A1,B1,C1,D1,E1,F1,G1,H1}
N 80 0 140 0 {lab=VSS}
N 300 -60 300 -120 {lab=T2}
N 300 60 300 120 {lab=A2,B2,C2,D2,E2,F2,G2,H2}
N 380 0 440 0 {lab=VSS}
N 600 -60 600 -120 {lab=T3}
N 600 60 600 120 {lab=A3,B3,C3,D3}
N 680 0 740 0 {lab=VSS}
N 900 -60 900 -120 {lab=T4}
N 900 60 900 120 {lab=A4,B4,C4,D4}
N 980 0 1040 0 {lab=VSS}
N 1200 -60 1200 -120 {lab=T5}
N 1200 60 1200 120 {lab=A5,B5,C5,D5,E5,F5,G5}
N 1280 0 1340 0 {lab=VSS}
N 1500 -60 1500 -120 {lab=T6}
N 1500 60 1500 120 {lab=A6,B6,C6,D6,E6,F6,G6}
N 1580 0 1640 0 {lab=VSS}
C {lab_pin.sym} 0 120 0 0 {name=l1 lab=A1,B1,C1,D1,E1,F1,G1,H1}
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 300 120 0 0 {name=l3 lab=A2,B2,C2,D2,E2,F2,G2,H2}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 600 120 0 0 {name=l5 lab=A3,B3,C3,D3}
C {lab_pin.sym} 740 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 900 120 0 0 {name=l7 lab=A4,B4,C4,D4}
C {lab_pin.sym} 1040 0 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1200 120 0 0 {name=l9 lab=A5,B5,C5,D5,E5,F5,G5}
C {lab_pin.sym} 1340 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1500 120 0 0 {name=l11 lab=A6,B6,C6,D6,E6,F6,G6}
C {lab_pin.sym} 1640 0 0 1 {name=l12 lab=VSS}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=T1}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=A1}
C {iopin.sym} -200 -70 0 0 {name=p3 lab=B1}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=C1}
C {iopin.sym} -200 -10 0 0 {name=p5 lab=D1}
C {iopin.sym} -200 20 0 0 {name=p6 lab=E1}
C {iopin.sym} -200 50 0 0 {name=p7 lab=F1}
C {iopin.sym} -200 80 0 0 {name=p8 lab=G1}
C {iopin.sym} -200 110 0 0 {name=p9 lab=H1}
C {iopin.sym} 300 -120 0 0 {name=p10 lab=T2}
C {iopin.sym} -300 -100 0 0 {name=p11 lab=A2}
C {iopin.sym} -300 -70 0 0 {name=p12 lab=B2}
C {iopin.sym} -300 -40 0 0 {name=p13 lab=C2}
C {iopin.sym} -300 -10 0 0 {name=p14 lab=D2}
C {iopin.sym} -300 20 0 0 {name=p15 lab=E2}
C {iopin.sym} -300 50 0 0 {name=p16 lab=F2}
C {iopin.sym} -300 80 0 0 {name=p17 lab=G2}
C {iopin.sym} -300 110 0 0 {name=p18 lab=H2}
C {iopin.sym} 600 -120 0 0 {name=p19 lab=T3}
C {iopin.sym} -400 -100 0 0 {name=p20 lab=A3}
C {iopin.sym} -400 -70 0 0 {name=p21 lab=B3}
C {iopin.sym} -400 -40 0 0 {name=p22 lab=C3}
C {iopin.sym} -400 -10 0 0 {name=p23 lab=D3}
C {iopin.sym} 900 -120 0 0 {name=p24 lab=T4}
C {iopin.sym} -500 -100 0 0 {name=p25 lab=A4}
C {iopin.sym} -500 -70 0 0 {name=p26 lab=B4}
C {iopin.sym} -500 -40 0 0 {name=p27 lab=C4}
C {iopin.sym} -500 -10 0 0 {name=p28 lab=D4}
C {iopin.sym} 1200 -120 0 0 {name=p29 lab=T5}
C {iopin.sym} -600 -100 0 0 {name=p30 lab=A5}
C {iopin.sym} -600 -70 0 0 {name=p31 lab=B5}
C {iopin.sym} -600 -40 0 0 {name=p32 lab=C5}
C {iopin.sym} -600 -10 0 0 {name=p33 lab=D5}
C {iopin.sym} -600 20 0 0 {name=p34 lab=E5}
C {iopin.sym} -600 50 0 0 {name=p35 lab=F5}
C {iopin.sym} -600 80 0 0 {name=p36 lab=G5}
C {iopin.sym} 1500 -120 0 0 {name=p37 lab=T6}
C {iopin.sym} -700 -100 0 0 {name=p38 lab=A6}
C {iopin.sym} -700 -70 0 0 {name=p39 lab=B6}
C {iopin.sym} -700 -40 0 0 {name=p40 lab=C6}
C {iopin.sym} -700 -10 0 0 {name=p41 lab=D6}
C {iopin.sym} -700 20 0 0 {name=p42 lab=E6}
C {iopin.sym} -700 50 0 0 {name=p43 lab=F6}
C {iopin.sym} -700 80 0 0 {name=p44 lab=G6}
C {iopin.sym} -200 200 0 0 {name=p45 lab=VSS}
C {agora_mimarray.sym} 0 0 0 0 {name=x1 w=1.52 l=1.435 groups=13,11,9,6,6,6,3,1 rings=0 pitch=auto}
C {agora_mimarray.sym} 300 0 0 0 {name=x2 w=1.6 l=1.435 groups=13,11,9,6,6,6,3,1 rings=0 pitch=auto}
C {agora_mimarray.sym} 600 0 0 0 {name=x3 w=1.2 l=1.2 groups=12,6,3,3 rings=0 pitch=auto}
C {agora_mimarray.sym} 900 0 0 0 {name=x4 w=1.14 l=1.145 groups=9,7,5,3 rings=0 pitch=auto}
C {agora_mimarray.sym} 1200 0 0 0 {name=x5 w=1.14 l=1.145 groups=11,6,10,3,2,11,6 rings=0 pitch=auto}
C {agora_mimarray.sym} 1500 0 0 0 {name=x6 w=1.635 l=1.6 groups=2,10,7,9,10,9,9 rings=0 pitch=auto}
