v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -120 {lab=TOP}
N 0 60 0 120 {lab=B256,B128,B64,B32,B16,B8,B4,B2,B1,B1X}
C {lab_pin.sym} 0 120 0 0 {name=l1 lab=B256,B128,B64,B32,B16,B8,B4,B2,B1,B1X}
N 80 0 140 0 {lab=VSS}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=TOP}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=B256}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=B128}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=B64}
C {iopin.sym} -200 -10 0 0 {name=p6 lab=B32}
C {iopin.sym} -200 20 0 0 {name=p7 lab=B16}
C {iopin.sym} -200 50 0 0 {name=p8 lab=B8}
C {iopin.sym} -200 80 0 0 {name=p9 lab=B4}
C {iopin.sym} -200 110 0 0 {name=p10 lab=B2}
C {iopin.sym} -200 140 0 0 {name=p11 lab=B1}
C {iopin.sym} -200 170 0 0 {name=p12 lab=B1X}
C {iopin.sym} 140 0 0 0 {name=p13 lab=VSS}
C {agora_mimarray.sym} 0 0 0 0 {name=x1 w=1.6 l=1.6 groups=256,128,64,32,16,8,4,2,1,1 rings=1 pitch=auto}
