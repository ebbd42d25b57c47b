* Load sink: a kit NMOS mirror that draws its reference current from vout
* A deck sets the reference with Iload_ref. The mirror holds its current down to
* about 0.3 V, so a doubler that cannot carry its load shows a collapsed output
* rather than a sink that drags vout below ground.
XMsink_ref sink_ref sink_ref 0 0 sg13_hv_nmos w=100u l=2u ng=10 ad=17p as=20p pd=104u ps=124u
XMsink load sink_ref 0 0 sg13_hv_nmos w=100u l=2u ng=10 ad=17p as=20p pd=104u ps=124u
Vprobe vout load 0
Cload vout 0 10p
