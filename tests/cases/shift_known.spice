* cells with a known temperature shift, for the temperature-shift deck
* Each cell draws its own offset, and its imbalance grows by 0.1% of that offset a kelvin from 27 C,
* so sigma_T is 4.7% of the offsets' spread at -20 C and 5.8% at 85 C.
.param vdd=1.2
.option seed=5
.subckt shift_known_cell BLA BLB WL VGA VGB VSS
.param offset = agauss(0, 0.03, 1)
Ba BLA VSS I = 10u + 50u * (v(vga) - v(vgb) + offset * (1 + 1m * (temper - 27)))
Bb BLB VSS I = 10u - 50u * (v(vga) - v(vgb) + offset * (1 + 1m * (temper - 27)))
.ends shift_known_cell
