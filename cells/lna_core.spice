* lna_core: paralleled npn13G2 array with capacitive feedback and its PMOS load

.subckt lna_core in col e2 vg vdd vss

* input array, 80 Nx=1 units: 12 mA puts 150 uA in each unit, low density for NFmin,
* and M = 80 sets y21 near 0.36 S and Ropt near the 50 ohm source
xq01 col in vss vss npn13G2 Nx=1
xq02 col in vss vss npn13G2 Nx=1
xq03 col in vss vss npn13G2 Nx=1
xq04 col in vss vss npn13G2 Nx=1
xq05 col in vss vss npn13G2 Nx=1
xq06 col in vss vss npn13G2 Nx=1
xq07 col in vss vss npn13G2 Nx=1
xq08 col in vss vss npn13G2 Nx=1
xq09 col in vss vss npn13G2 Nx=1
xq10 col in vss vss npn13G2 Nx=1
xq11 col in vss vss npn13G2 Nx=1
xq12 col in vss vss npn13G2 Nx=1
xq13 col in vss vss npn13G2 Nx=1
xq14 col in vss vss npn13G2 Nx=1
xq15 col in vss vss npn13G2 Nx=1
xq16 col in vss vss npn13G2 Nx=1
xq17 col in vss vss npn13G2 Nx=1
xq18 col in vss vss npn13G2 Nx=1
xq19 col in vss vss npn13G2 Nx=1
xq20 col in vss vss npn13G2 Nx=1
xq21 col in vss vss npn13G2 Nx=1
xq22 col in vss vss npn13G2 Nx=1
xq23 col in vss vss npn13G2 Nx=1
xq24 col in vss vss npn13G2 Nx=1
xq25 col in vss vss npn13G2 Nx=1
xq26 col in vss vss npn13G2 Nx=1
xq27 col in vss vss npn13G2 Nx=1
xq28 col in vss vss npn13G2 Nx=1
xq29 col in vss vss npn13G2 Nx=1
xq30 col in vss vss npn13G2 Nx=1
xq31 col in vss vss npn13G2 Nx=1
xq32 col in vss vss npn13G2 Nx=1
xq33 col in vss vss npn13G2 Nx=1
xq34 col in vss vss npn13G2 Nx=1
xq35 col in vss vss npn13G2 Nx=1
xq36 col in vss vss npn13G2 Nx=1
xq37 col in vss vss npn13G2 Nx=1
xq38 col in vss vss npn13G2 Nx=1
xq39 col in vss vss npn13G2 Nx=1
xq40 col in vss vss npn13G2 Nx=1
xq41 col in vss vss npn13G2 Nx=1
xq42 col in vss vss npn13G2 Nx=1
xq43 col in vss vss npn13G2 Nx=1
xq44 col in vss vss npn13G2 Nx=1
xq45 col in vss vss npn13G2 Nx=1
xq46 col in vss vss npn13G2 Nx=1
xq47 col in vss vss npn13G2 Nx=1
xq48 col in vss vss npn13G2 Nx=1
xq49 col in vss vss npn13G2 Nx=1
xq50 col in vss vss npn13G2 Nx=1
xq51 col in vss vss npn13G2 Nx=1
xq52 col in vss vss npn13G2 Nx=1
xq53 col in vss vss npn13G2 Nx=1
xq54 col in vss vss npn13G2 Nx=1
xq55 col in vss vss npn13G2 Nx=1
xq56 col in vss vss npn13G2 Nx=1
xq57 col in vss vss npn13G2 Nx=1
xq58 col in vss vss npn13G2 Nx=1
xq59 col in vss vss npn13G2 Nx=1
xq60 col in vss vss npn13G2 Nx=1
xq61 col in vss vss npn13G2 Nx=1
xq62 col in vss vss npn13G2 Nx=1
xq63 col in vss vss npn13G2 Nx=1
xq64 col in vss vss npn13G2 Nx=1
xq65 col in vss vss npn13G2 Nx=1
xq66 col in vss vss npn13G2 Nx=1
xq67 col in vss vss npn13G2 Nx=1
xq68 col in vss vss npn13G2 Nx=1
xq69 col in vss vss npn13G2 Nx=1
xq70 col in vss vss npn13G2 Nx=1
xq71 col in vss vss npn13G2 Nx=1
xq72 col in vss vss npn13G2 Nx=1
xq73 col in vss vss npn13G2 Nx=1
xq74 col in vss vss npn13G2 Nx=1
xq75 col in vss vss npn13G2 Nx=1
xq76 col in vss vss npn13G2 Nx=1
xq77 col in vss vss npn13G2 Nx=1
xq78 col in vss vss npn13G2 Nx=1
xq79 col in vss vss npn13G2 Nx=1
xq80 col in vss vss npn13G2 Nx=1

* feedback and interstage capacitors
* Cf' = Cf + 80 Cmu sets Rin = Ctot / (y21 Cf') near 50 ohm
xcf in col cap_cmim w=14.8u l=14.8u
* C1 near 7.8 pF is most of Ctot, which sets col's swing i/(w Ctot) at 150 MHz: a -30 dBm carrier
* then keeps the array under 1.5 V VCE at ff_cold. Cf grew with it to hold Rin, and k = C1/Ctot rose,
* while the larger Miller term C1 Ze2/Rin is absorbed by the input coil.
xc1 col e2 cap_cmim w=72u l=72u

* collector damping
* Below the servo's crossover col looks inductive, and through Cf' that gives the input a negative
* conductance at a few MHz. A plain resistor to vss keeps col resistive from DC up: 406 ohm at 27 C,
* at most 450 ohm at the wcs corner, for 2.3 mA. It also lowers col's DC resistance to about 0.3 kohm,
* which sets the servo's crossover near 0.7 MHz.
xrcol col vss vss rppd w=4u l=6u

* active load
* 50 fingers of 20 um at L = 0.45 um: 14 to 16 mA (the array and R_col) with VSD down to 0.6 V at a VSG near 1.2 V,
* rds about 1.5 kohm and 0.6 pF on col; longer channels cost more drain capacitance than they buy.
* It is drawn as two halves of 25 fingers, one either side of the collector bus.
xmload_a col vg vdd vdd sg13_hv_pmos w=500u l=0.45u ng=25 as=85p ad=85p ps=517u pd=517u
xmload_b col vg vdd vdd sg13_hv_pmos w=500u l=0.45u ng=25 as=85p ad=85p ps=517u pd=517u
.ends lna_core
