v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -120 {lab=T1}
N 0 60 0 120 {lab=A1,B1,C1}
N 80 0 140 0 {lab=VSS}
N 300 -60 300 -120 {lab=T2}
N 300 60 300 120 {lab=A2}
N 380 0 440 0 {lab=VSS}
N 600 -60 600 -120 {lab=T3}
N 600 60 600 120 {lab=A3,B3,C3}
N 680 0 740 0 {lab=VSS}
C {lab_pin.sym} 0 120 0 0 {name=l1 lab=A1,B1,C1}
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 600 120 0 0 {name=l4 lab=A3,B3,C3}
C {lab_pin.sym} 740 0 0 1 {name=l5 lab=VSS}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=T1}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=A1}
C {iopin.sym} -200 -70 0 0 {name=p3 lab=B1}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=C1}
C {iopin.sym} 300 -120 0 0 {name=p5 lab=T2}
C {iopin.sym} 300 120 0 0 {name=p6 lab=A2}
C {iopin.sym} 600 -120 0 0 {name=p7 lab=T3}
C {iopin.sym} -200 -10 0 0 {name=p8 lab=A3}
C {iopin.sym} -200 20 0 0 {name=p9 lab=B3}
C {iopin.sym} -200 50 0 0 {name=p10 lab=C3}
N 900 -60 900 -120 {lab=T4}
N 900 60 900 120 {lab=A4,B4,C4,D4}
N 980 0 1040 0 {lab=VSS}
N 1200 -60 1200 -120 {lab=T5}
N 1200 60 1200 120 {lab=A5}
N 1280 0 1340 0 {lab=VSS}
C {lab_pin.sym} 900 120 0 0 {name=l6 lab=A4,B4,C4,D4}
C {lab_pin.sym} 1040 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1340 0 0 1 {name=l8 lab=VSS}
C {iopin.sym} 900 -120 0 0 {name=p12 lab=T4}
C {iopin.sym} -200 110 0 0 {name=p13 lab=A4}
C {iopin.sym} -200 140 0 0 {name=p14 lab=B4}
C {iopin.sym} -200 170 0 0 {name=p15 lab=C4}
C {iopin.sym} -200 200 0 0 {name=p16 lab=D4}
C {iopin.sym} 1200 -120 0 0 {name=p17 lab=T5}
C {iopin.sym} 1200 120 0 0 {name=p18 lab=A5}
N 1500 -60 1500 -120 {lab=T6}
N 1500 60 1500 120 {lab=A6,B6,C6,D6}
N 1580 0 1640 0 {lab=VSS}
N 1800 -60 1800 -120 {lab=T7}
N 1800 60 1800 120 {lab=A7,B7,C7}
N 1880 0 1940 0 {lab=VSS}
C {lab_pin.sym} 1500 120 0 0 {name=l9 lab=A6,B6,C6,D6}
C {lab_pin.sym} 1640 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1800 120 0 0 {name=l11 lab=A7,B7,C7}
C {lab_pin.sym} 1940 0 0 1 {name=l12 lab=VSS}
C {iopin.sym} 1500 -120 0 0 {name=p19 lab=T6}
C {iopin.sym} -200 260 0 0 {name=p20 lab=A6}
C {iopin.sym} -200 290 0 0 {name=p21 lab=B6}
C {iopin.sym} -200 320 0 0 {name=p22 lab=C6}
C {iopin.sym} -200 350 0 0 {name=p23 lab=D6}
C {iopin.sym} 1800 -120 0 0 {name=p24 lab=T7}
C {iopin.sym} -200 380 0 0 {name=p25 lab=A7}
C {iopin.sym} -200 410 0 0 {name=p26 lab=B7}
C {iopin.sym} -200 440 0 0 {name=p27 lab=C7}
C {agora_mimarray.sym} 0 0 0 0 {name=x1 w=1.14 l=1.145 groups=2,1,1 rings=2 pitch=auto}
C {agora_mimarray.sym} 300 0 0 0 {name=x2 w=1.6 l=1.6 groups=4 rings=0 pitch=auto}
C {agora_mimarray.sym} 600 0 0 0 {name=x3 w=5 l=3 groups=5,3,1 rings=1 pitch=7,6}
C {agora_mimarray.sym} 900 0 0 0 {name=x4 w=1.14 l=10 groups=3,2,1,1 rings=1 pitch=auto}
C {agora_mimarray.sym} 1200 0 0 0 {name=x5 w=20 l=20 groups=1 rings=1 pitch=auto}
C {agora_mimarray.sym} 1500 0 0 0 {name=x6 w=1.14 l=28.39 groups=4,2,1,1 rings=2 pitch=auto}
C {agora_mimarray.sym} 1800 0 0 0 {name=x7 w=1.6 l=1.6 groups=2,1,1 rings=1 pitch=30.28,3.74}
C {iopin.sym} -200 470 0 0 {name=p11 lab=VSS}
