v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=SIG1}
C {iopin.sym} -300 -260 0 1 {name=p2 lab=SIG2}
C {iopin.sym} -300 -220 0 1 {name=p3 lab=SIG3}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=SIG4}
C {iopin.sym} -300 -140 0 1 {name=p5 lab=SIG5}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=SIG6}
C {iopin.sym} -300 -60 0 1 {name=p7 lab=SIG7}
C {iopin.sym} -300 -20 0 1 {name=p8 lab=SIG8}
C {iopin.sym} -300 20 0 1 {name=p9 lab=D0}
C {iopin.sym} -300 60 0 1 {name=p10 lab=G0}
C {iopin.sym} -300 100 0 1 {name=p11 lab=S0}
C {iopin.sym} -300 140 0 1 {name=p12 lab=VSS}
C {agora_route.sym} 0 0 0 0 {name=x1 layer=metal2 width=0.2 length=0.72 spacing=min shield_width=min below=1 above=0 direction=horizontal}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=SIG1}
C {lab_pin.sym} 0 40 0 0 {name=l2 lab=VSS}
C {agora_route.sym} 200 0 0 0 {name=x2 layer=metal3 width=0.2 length=1.23 spacing=min shield_width=min below=0 above=0 direction=horizontal}
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=SIG2}
C {lab_pin.sym} 200 40 0 0 {name=l4 lab=VSS}
C {agora_route.sym} 400 0 0 0 {name=x3 layer=metal3 width=0.39 length=20 spacing=min shield_width=min below=1 above=0 direction=horizontal}
C {lab_pin.sym} 360 0 0 0 {name=l5 lab=SIG3}
C {lab_pin.sym} 400 40 0 0 {name=l6 lab=VSS}
C {agora_route.sym} 600 0 0 0 {name=x4 layer=metal3 width=0.395 length=20 spacing=min shield_width=min below=1 above=0 direction=horizontal}
C {lab_pin.sym} 560 0 0 0 {name=l7 lab=SIG4}
C {lab_pin.sym} 600 40 0 0 {name=l8 lab=VSS}
C {agora_route.sym} 800 0 0 0 {name=x5 layer=metal4 width=12 length=20 spacing=min shield_width=min below=1 above=0 direction=horizontal}
C {lab_pin.sym} 760 0 0 0 {name=l9 lab=SIG5}
C {lab_pin.sym} 800 40 0 0 {name=l10 lab=VSS}
C {agora_route.sym} 1000 0 0 0 {name=x6 layer=metal4 width=28.4 length=20 spacing=min shield_width=min below=1 above=0 direction=horizontal}
C {lab_pin.sym} 960 0 0 0 {name=l11 lab=SIG6}
C {lab_pin.sym} 1000 40 0 0 {name=l12 lab=VSS}
C {agora_route.sym} 1200 0 0 0 {name=x7 layer=metal5 width=0.3 length=20 spacing=min shield_width=min below=1 above=1 direction=horizontal}
C {lab_pin.sym} 1160 0 0 0 {name=l13 lab=SIG7}
C {lab_pin.sym} 1200 40 0 0 {name=l14 lab=VSS}
C {agora_route.sym} 1400 0 0 0 {name=x8 layer=topmetal1 width=1.64 length=20 spacing=min shield_width=min below=1 above=1 direction=vertical}
C {lab_pin.sym} 1360 0 0 0 {name=l15 lab=SIG8}
C {lab_pin.sym} 1400 40 0 0 {name=l16 lab=VSS}
C {agora_device.sym} 0 300 0 0 {name=x9 type=nmos w=0.3 l=0.45 nf=1 sensitive=0}
C {lab_pin.sym} -40 300 0 0 {name=l17 lab=G0}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=D0}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=S0}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
C {agora_ring.sym} 200 300 0 0 {name=x10 kind=substrate width=0.5}
C {lab_pin.sym} 200 340 0 0 {name=l21 lab=VSS}
