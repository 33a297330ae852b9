* Input multiplexer on the slave's inputs
.subckt input_mux inp inn dacp dacn outp outn g_sig g_dac vss

* four identical hv switches
* W/L = 24u/0.6u for about 95 Ohm at vddh = 3.0 V, -40 C; L = 0.6u keeps the 3.3 V gate rating
* Junction areas and perimeters are the drawn strips' sums, as Magic extracts them.
xmsp inp g_sig outp vss sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmsn inn g_sig outn vss sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmdp dacp g_dac outp vss sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmdn dacn g_dac outn vss sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
.ends input_mux
