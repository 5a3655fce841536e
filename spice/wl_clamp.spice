* wl_clamp: one NMOS a wordline, gate on CLAMP from the always-on domain.
* CLAMP = 1 holds WL low through sleep and the wake cycle (design-review R4),
* even against a wordline driver that is on.
* Size: the driver's PMOS (W=2, L=0.15) pushes ~470 uA at ff, 1.98 V, 105 C with WL
* at 0.3 V; this NMOS sinks ~300 uA/um at Vds 0.3 V there, so ~1.6 um would just
* hold 0.3 V. W=3 um holds WL at 117 mV at ff (benches/clamp.sp; W=2 gives 184 mV,
* W=1.5 257 mV), well below the access devices' threshold, with room for mismatch
* and a driver up to ~3.5 um. L minimum: it is a switch; when off it only adds its
* drain junction and overlap (~4 fF) to a ~100 fF wordline: WL rise at ff is
* 530 ps against 490 ps with W=1.5.
.subckt wl_clamp WL CLAMP VSS
XM1 WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends wl_clamp
