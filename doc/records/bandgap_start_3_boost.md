# Bandgap start-up, attempt 3: timed clamp with a boost into nodes A and B

Change: on attempt 2's variant A (a clamp of 2 tail units for a window set by a resistor of L 700 um and a 10 um MIM capacitor, the amplifier's tail fed from a resistor, a fast pull-down that stops once a PMOS sense device conducts), two PMOS sources of W 0.42 L 4 feed nodes A and B while the window's capacitor is low, so both nodes reach Vbe within about 20 ns instead of 100 ns to 250 ns. The level-sensitive kick of the built cell stays for the supply ramp and the operating point, the fast pull-down is L 8, Ca is 5 um, and the vtn sink is W 2 L 1 on a W 0.5 L 1 diode. The runs are as in attempt 2 (4 us enable transients at the three corners, no mismatch), plus an operating point and a 10 us supply ramp at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak over settled value | 1.117 | 1.381 | 1.042 |
| valid within 5% | 216 ns | 423 ns | 220 ns |
| V_t, operating point | 264.3 mV | 264.8 mV | 259.6 mV |
| vtn, operating point | 98 mV | 35 mV | 251 mV |
| supply current | 7.6 uA | 6.3 uA | 8.6 uA |

V_t started from the supply ramp at every corner. With the built cell's vtn sink (W 8 L 4 on a W 2 L 4 diode) the peaks rose to 1.76, 1.94 and 1.56, because the slow sink lets vtn and vtp ride up while the sources settle, and with the faster sink vtn sits 80 mV above the detector's ref at ff_hot, outside the 40 mV that amp_control is designed for. At ss_cold the loop still overshoots once the window closes, a larger Ca (10 um) let V_t collapse after the window until the slow kick restarted it (peak 2.9), and no mismatch samples were run. The change was not kept. It halves the time to valid at tt and ff_hot, and it is the direction for the next pass: a clamp current that follows Vbe rather than vdd, and a vtn sink that is fast and tracks ref.
