* ------------------------------------------------------------------------------
* wl_clamp: one NMOS a wordline, gate on CLAMP from the always-on domain
* ------------------------------------------------------------------------------
* CLAMP = 1 holds WL low through sleep and the wake cycle (design-review R4), even against
* a wordline driver that is on. The weakest case is fs, 1.98 V, 105 C, where this NMOS is
* slow and the driver's 7 um PMOS fast: W 10 um holds WL at ~180 mV there (8 um ~230 mV,
* 6 um ~330 mV), below the access devices' threshold with room for mismatch.
* Two 5 um fingers share one drain, so WL carries half the junction of a single 10 um
* device. L minimum: it is a switch; off, it only adds its drain and overlap to the wordline.
.subckt wl_clamp WL CLAMP VSS
XM1 WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 ad=0.725 as=1.45 pd=0.29 ps=10.58
XM2 WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 ad=0.725 as=1.45 pd=0.29 ps=10.58
.ends wl_clamp
