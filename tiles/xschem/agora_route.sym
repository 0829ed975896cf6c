v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=agora
format="*agora route @name SIG=@@SIG SHIELD=@@SHIELD | layer=@layer width=@width length=@length spacing=@spacing shield_width=@shield_width below=@below above=@above direction=@direction"
template="name=x1 layer=metal3 width=0.5 length=20 spacing=min shield_width=min below=1 above=0 direction=horizontal"
}
V {}
S {}
E {}
L 4 -40 0 30 0 {}
L 4 -30 -10 30 -10 {}
L 4 -30 10 30 10 {}
L 4 -30 20 30 20 {}
L 4 0 20 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=SIG dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=SHIELD dir=inout}
T {@name} 45 -25 0 0 0.2 0.2 {}
T {@layer route} 45 -10 0 0 0.15 0.15 {}
