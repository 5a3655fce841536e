* offset: input-referred offset of sense_amp on loaded bitlines, bisection on the split (mismatch bench)
* A read leaves the higher bitline at the precharge level and pulls the other down,
* so the higher input sits at VDD and the lower at VDD - |split| (common mode
* VDD - |split|/2). split = V(BL) - V(BLN); the offset is the split at which Q flips
* (Q = 1 above it). Each input is the drawn column's bitline: its 16 cells and metal, and the
* column's own precharge (off) and write driver (WDEN low). The sources set the split
* through switches that open 0.1 ns before SAE rises, so the bitlines float while the
* latch resolves and its kickback counts in the figure. One run is one mismatch sample:
* the search moves only the two source values (alter), so the devices keep their draw.
.param mc_mm_switch=1

Vdd vdd 0 {vdd}

* BL = VDD - V(Vdbl), BLN = VDD - V(Vdbln); the search sets one of them to |split|
Vdbl vdd bl_set dc 0
Vdbln vdd bln_set dc 0

* bench switches, not part of the macro: closed until 0.25 ns
Vclosed closed 0 pwl(0 1 0.2n 1 0.25n 0)
Sbl bl_set bl closed 0 setter
Sbln bln_set bln closed 0 setter
.model setter sw vt=0.5 vh=0.1 ron=10 roff=1e12

* bitline loads, the drawn column as the read sees it: its 16 cells (cell_loads' read-swing
* share a cell, c_bl_read_cell, whose home is column_stub) and the column's own precharge
* (off) and write driver (WDEN low), on their own supply so that they add no current to the
* sense amplifier's. With the sense amplifier's input this is the live column's C_BL, about
* 60 fF (the model bench's bitline block)
.include ../spice/column_stub.spice
Vload vload 0 {vdd}
Cbl bl 0 {16*c_bl_read_cell}
Cbln bln 0 {16*c_bl_read_cell}
Xpre bl bln vload vload precharge
Xwd bl bln 0 0 vload 0 write_driver

* SAE: 50 ps edges, high 1.2 ns as in a read; Q is read at the end of the pulse
Vsae sae 0 pulse(0 {vdd} 0.3n 50p 50p 1.2n 10n)
Xsa bl bln sae q vdd 0 sense_amp
Cq q 0 10f

.control
* decide(split): 1 if Q ends high. Bracket at +-200 mV, then 13 halvings (0.05 mV).
let lo = -0.2
let hi = 0.2
let ok = 1
let k = 0
while k < 15
  if k = 0
    let s = hi
  else
    if k = 1
      let s = lo
    else
      let s = (lo + hi)/2
    end
  end
  if s gt 0
    alter vdbl dc = 0
    alter vdbln dc = s
  else
    alter vdbl dc = -s
    alter vdbln dc = 0
  end
  tran 5p 1.6n
  let qend = v(q)[length(v(q)) - 1]
  let vdv = v(vdd)[0]
  let dec = qend gt vdv/2
  set decs = "$&dec"
  destroy all
  if k = 0
    if $decs = 0
      let ok = 0
    end
  else
    if k = 1
      if $decs = 1
        let ok = 0
      end
    else
      if $decs = 1
        let hi = s
      else
        let lo = s
      end
    end
  end
  let k = k + 1
end
* repeat the last two points: both must decide as before, which shows that the
* sample kept its mismatch through the search
let rep = 0
foreach pt 0 1
  if $pt = 0
    let s = hi
  else
    let s = lo
  end
  if s gt 0
    alter vdbl dc = 0
    alter vdbln dc = s
  else
    alter vdbl dc = -s
    alter vdbln dc = 0
  end
  tran 5p 1.6n
  let qend = v(q)[length(v(q)) - 1]
  let vdv = v(vdd)[0]
  let dec = qend gt vdv/2
  set decs = "$&dec"
  destroy all
  if $pt = 0
    let rep = rep + $decs
  else
    let rep = rep + 1 - $decs
  end
end
let repeat_ok = rep eq 2
if ok = 1
  let offset_mv = 1000*(lo + hi)/2
else
  * not bracketed by +-200 mV: print a figure far outside every limit
  let offset_mv = 999
end
echo "offset_mv = $&offset_mv"
echo "offset_bracketed = $&ok"
echo "offset_repeat_ok = $&repeat_ok"
.endc
.end
