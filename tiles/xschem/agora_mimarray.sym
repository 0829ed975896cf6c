v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=agora
format="*agora mimarray @name TOP=@@TOP BOT=@@BOT DUM=@@DUM | w=@w l=@l groups=@groups rings=@rings pitch=@pitch"
template="name=x1 w=1.6 l=1.6 groups=2,1,1 rings=1 pitch=auto"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -30 -10 30 -10 {}
L 4 -30 10 30 10 {}
L 4 0 -60 0 -10 {}
L 4 0 10 0 60 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=TOP dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=BOT dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=DUM dir=inout}
T {TOP} 5 -57.5 0 0 0.2 0.2 {}
T {BOT} 5 42.5 0 0 0.2 0.2 {}
T {DUM} 55 -7.5 0 1 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {groups=@groups} -55 -35 0 0 0.15 0.15 {}
T {w=@w l=@l rings=@rings} -55 20 0 0 0.15 0.15 {}
