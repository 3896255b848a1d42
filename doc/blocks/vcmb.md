# vcmb: the buffer of vcm for the tap's return

Schematic `xschem/vcmb.sch` (symbol `vcmb.sym`), ports `vdd vss vcm fb out vbn pdb`. In the front
end, vcm is the pin, and fb and out are joined as the net vcmt, which drives the lower end of
vcr's tap (Rb).

The tap returns the signal current of the feedback network, up to 15 uA at the 0.6 V crest of the
THD test (about 22 uA with rhigh at bcs). On the pin, that current would turn the user's source
impedance into a signal on vcm, which moves both the tap's return and, through the OTA, iin and
with it M2's gate drive. vcmb is a unity-gain buffer that carries the current instead, so the pin
sees only the gate current of two input pairs while the front end is active. The OTA's
non-inverting input stays on the pin, so neither the pin's source nor vcmb's output impedance
enters the main loop: vout reaches the OTA's input only through Cf and the pair.

The tap's current always leaves vcmb toward vout, because vout never rises above vcm. The output
stage therefore only has to source: a PMOS common-source stage over a small class-A sink, like the
OTA's second stage, behind an NMOS input pair like the OTA's, which takes the common mode at
VDD - 0.3 V.

## Circuit and sizes

| device | type | W/L (fingers) | current at tt | why |
|---|---|---|---|---|
| M1, M2 | sg13_hv_nmos | 160u/12u (16) | 0.95 uA each | input pair, M1 on vcm, M2 on fb; 1920 um2 each, because the buffer's 1/f noise reaches vout as Ra/Rb = 1.22 times its own; separate instances |
| M3, M4 | sg13_hv_pmos | 40u/20u (4) | 0.95 uA each | mirror load; twice the OTA's L halves the mirror's share of the input noise |
| M5 | sg13_hv_nmos | 2u/4u | 1.9 uA | tail, one reference unit on vbn; a low gm1 keeps the crossover under the output pole |
| M6 | sg13_hv_pmos | 48u/2u (8) | 5.7 uA plus the tap's current | output; sources up to about 22 uA of tap current at the crest, and M7's current and the OTA's sink while the front end is not ready |
| M7 | sg13_hv_nmos | 6u/4u (3) | 5.7 uA | sink, three reference units; at dark, when the tap carries nothing, gm6 at this current sets the output pole against the input pair's gate on fb |
| M8 | sg13_hv_pmos | 1u/0.5u | 0 | hold: pdb low (power-down) pulls x1 to vdd, so M6 is off; the buffer runs as soon as the reference does |
| Rz | rhigh | 1u x 22u | - | nulling resistor, about 30 kOhm at tt, over 1/gm6 at M6's least current |
| Cc | cap_cmim | 4 x (24u x 24u) | - | Miller capacitor, 3.5 pF |

The buffer draws 7.6 uA at tt (M5 and M7) besides the tap's current, which now comes from vdd
instead of from the pin. In power-down vbn is at vss, so the tail and the sink are off, and M8
holds M6 off: there is no path from vdd. vcmt then floats and sits at vcm through the tap and the
pair, which conducts from iin, held at the pin.

While the front end is not ready, the park switch Mso holds vout at vcmt rather than at the pin,
so that vcmb, not the user's source, carries the OTA's sink current (doc/blocks/park.md).

Wire loads (lvs_ignore=open): vdd 10 fF, vcm 6, fb 6, out 10, vbn 8, pdb 4, x1 8, d2 6, tail 8,
z 2.

## Figures

Simulated on the schematic view (leaves with their wire loads) with the sign-off's benches, at
the 12 crossings of {tt, ss, ff} x {3.0, 3.6 V} x {-20, 70 C} and the three locked corners, with
the vcm pin's source at 1 mOhm and at 10 kOhm, commit 1795719.

| figure | value | bench |
|---|---|---|
| phase margin, 500 kOhm, dark | 63.1 to 72.3 deg (limit 60 in the project's rows) | vcmb |
| phase margin, 500 kOhm, vout 0.6 V under vcm | 68.0 to 78.1 deg | vcmb |
| crossover, dark / full swing | 313 to 817 kHz / 372 to 896 kHz | vcmb |
| gain margin, dark / full swing | 17.0 to 22.3 dB / 8.4 to 13.5 dB | vcmb |
| input-referred noise share of the front end, 0.5 Hz to 1 kHz | 5.1 to 6.8 pA rms (2.1 to 2.8 uV rms at vcmt) | noise (split) |
| vcmt - vcm at the wake bench's final point (1 uA, 500 kOhm) | -0.040 to -0.030 mV | wake |
| supply current of the front end at tt (the row's point) | 54.5 uA (45.5 uA before vcmb) | supply |

The gain margin at full swing is the thinnest figure: at 0.6 V swing M6 carries about four times
its dark current, which moves the output pole up and lets the nulling zero and the pole at x1
lift the gain near 10 MHz.

## Unmet or thin

- The plan asked for vcmt within 1 mV of the pin before rdy rises. It is 0.72 to 0.97 V under it
  when rdy passes 0.1 VDD. After the reference starts, the OTA's sink draws its 40 uA through Mso
  from vcmt, and vcmb's M6 only turns on once x1 has slewed down from vdd, where M8 held it in
  power-down, at the tail current over Cc (about 0.5 V/us). rdyb's edge then pulls the charge of
  g1 through the tap. vout dips to 0.91 to 1.73 V at release and the wake-up still settles in
  7.4 to 14.6 us (limit 20). Gating the two sinks with rdy, and hanging vout on the pin as before,
  were tried and left the error at 0.2 to 0.5 V (doc/failures.md).
- The offset in mismatch is recorded by the mismatch rows' runs (thd prints `vcmt_offset_mv`).
