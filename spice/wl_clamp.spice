* ------------------------------------------------------------------------------
* wl_clamp: one NMOS a wordline, gate on CLAMP from the always-on domain
* ------------------------------------------------------------------------------
* CLAMP = 1 holds WL low through sleep and the wake cycle (design-review R4), even against
* a wordline driver that is on. The weakest case is fs, 1.98 V, 105 C, where this NMOS is
* slow and the driver's 12 um PMOS fast: W 16 um holds WL at ~190 mV there (14 um ~225 mV,
* 12 um ~270 mV), below the access devices' threshold with room for mismatch.
* Four 4 um fingers, two drains each shared by two of them, so WL carries a quarter of
* the junction of a single 16 um device. L minimum: it is a switch; off, it only adds its
* drains and overlap to the wordline.
.subckt wl_clamp WL CLAMP VSS
XM1 WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.58 as=0.87 pd=0.29 ps=2.44
XM2 WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.58 as=0.87 pd=0.29 ps=2.44
XM3 WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.58 as=0.87 pd=0.29 ps=2.44
XM4 WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=0.58 as=0.87 pd=0.29 ps=2.44
.ends wl_clamp
