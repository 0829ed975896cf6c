v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=agora
format="*agora device @name D=@@D G=@@G S=@@S B=@@B | type=@type w=@w l=@l nf=@nf sensitive=@sensitive"
template="name=x1 type=nmos w=2 l=1 nf=1 sensitive=0"
}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 -40 0 -20 0 {}
L 4 -10 -30 -10 30 {}
L 4 -10 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 -10 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -10 0 20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=inout}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {@type w=@w l=@l nf=@nf} 25 10 0 0 0.15 0.15 {}
