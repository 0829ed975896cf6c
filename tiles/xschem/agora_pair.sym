v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=agora
format="*agora pair @name DA=@@DA DB=@@DB GA=@@GA GB=@@GB S=@@S B=@@B | type=@type w=@w l=@l nf=@nf pattern=@pattern rows=@rows dummies=@dummies sensitive=@sensitive ties=@ties"
template="name=x1 type=nmos w=8 l=1 nf=4 pattern=centroid rows=2 dummies=1 sensitive=0 ties=auto"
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
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=GA dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=GB dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=DA dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=DB dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=S dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=B dir=inout}
T {GA} -55 -37.5 0 0 0.2 0.2 {}
T {GB} -55 22.5 0 0 0.2 0.2 {}
T {DA} 55 -37.5 0 1 0.2 0.2 {}
T {DB} 55 22.5 0 1 0.2 0.2 {}
T {S} 5 -57.5 0 0 0.2 0.2 {}
T {B} 5 42.5 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@type pair @pattern} -55 -7.5 0 0 0.15 0.15 {}
T {w=@w l=@l nf=@nf r=@rows d=@dummies} -55 7.5 0 0 0.15 0.15 {}
