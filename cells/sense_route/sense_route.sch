v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=SIG}
C {iopin.sym} -200 -60 0 1 {name=p2 lab=AGG}
C {iopin.sym} -200 -20 0 1 {name=p3 lab=VSS}
C {agora_route.sym} 0 0 0 0 {name=x1 layer=metal3 width=0.5 length=200 spacing=min shield_width=min below=1 above=0 direction=horizontal}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=SIG}
C {lab_pin.sym} 0 40 0 0 {name=l2 lab=VSS}
C {agora_device.sym} 200 0 0 0 {name=x2 type=nmos w=1 l=0.45 nf=1 sensitive=1}
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=SIG}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=VSS}
C {agora_ring.sym} 400 0 0 0 {name=x3 kind=substrate width=0.5}
C {lab_pin.sym} 400 40 0 0 {name=l7 lab=VSS}
