v {xschem version=3.4.4 file_version=1.2
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
