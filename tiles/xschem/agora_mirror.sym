v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=agora
format="*agora mirror @name S=@@S G=@@G GC=@@GC D=@@D B=@@B | type=@type w=@w l=@l wc=@wc lc=@lc ratio=@ratio dummies=@dummies sensitive=@sensitive diode=@diode ties=@ties"
template="name=x1 type=nmos w=4 l=2 wc=4 lc=1 ratio=1,4 dummies=1 sensitive=0 diode=reference ties=auto"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=G dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=GC dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=D dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=S dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=B dir=inout}
T {G} -55 -37.5 0 0 0.2 0.2 {}
T {GC} -55 22.5 0 0 0.2 0.2 {}
T {D} 55 -7.5 0 1 0.2 0.2 {}
T {S} 5 42.5 0 0 0.2 0.2 {}
T {B} 5 -57.5 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@type mirror @ratio} -55 -7.5 0 0 0.15 0.15 {}
T {w=@w l=@l wc=@wc lc=@lc d=@dummies} -55 7.5 0 0 0.15 0.15 {}
