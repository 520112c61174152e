Horam header, mean VDDP drop under the periphery's current
* The extracted header feeds VDDP with PD held low. The load is the current
* that the header drew from VDD in the active-power deck (benches/power.sp)
* run by hand at ss, 1.08 V, 0 C, every drawn block extracted, with a 0 V
* source in the header's VDD lead: the 20 ns (one write and one read) from
* 75.15 ns, 120 uA mean and 0.59 mA peak, sampled every 0.1 ns and repeated.
* drop_mV is the mean of VDD - VDDP over the last 100 ns, once the decap has
* settled. The rest of the periphery's VDDP capacitance is not here, so the
* peak drop is higher than in the macro. The mean drop in that run itself was
* 16.5 mV.

* kit standard cells, found on the kit's source path
.include sg13g2_stdcell.spice
.csparam vdd_cs={vdd}

* supply
vvdd vdd 0 {vdd}

* PD low through the kit buffer that drives it in the macro benches
vpd pdsrc 0 0
xbpd pd pdsrc vdd 0 sg13g2_buf_4

* header
xheader vdd vddp pd 0 horam_header

* periphery's current, in uA as volts on a repeating source, drawn from VDDP
vwave wave 0 pwl(0.00n -25.03 0.10n 28.89 0.20n 88.64 0.30n 123.58 0.40n
+ 125.67 0.50n 124.51 0.60n 176.67 0.70n 233.66 0.80n 287.03 0.90n 341.57
+ 1.00n 364.53 1.10n 332.66 1.20n 282.57 1.30n 227.55 1.40n 176.96 1.50n
+ 139.32 1.60n 106.52 1.70n 81.57 1.80n 64.92 1.90n 50.09 2.00n 41.07 2.10n
+ 34.15 2.20n 30.51 2.30n 27.84 2.40n 26.56 2.50n 26.86 2.60n 30.38 2.70n
+ 34.35 2.80n 38.20 2.90n 40.89 3.00n 44.45 3.10n 51.14 3.20n 60.18 3.30n
+ 72.98 3.40n 79.61 3.50n 86.08 3.60n 80.68 3.70n 67.84 3.80n 56.40 3.90n
+ 46.37 4.00n 38.10 4.10n 32.60 4.20n 28.66 4.30n 25.54 4.40n 23.92 4.50n
+ 22.30 4.60n 21.52 4.70n 20.73 4.80n 20.31 4.90n 19.99 5.00n 38.99 5.10n
+ 57.76 5.20n 123.32 5.30n 216.29 5.40n 424.98 5.50n 511.26 5.60n 493.80
+ 5.70n 445.59 5.80n 383.67 5.90n 319.07 6.00n 259.31 6.10n 207.99 6.20n
+ 164.34 6.30n 129.87 6.40n 103.09 6.50n 81.98 6.60n 64.33 6.70n 50.65 6.80n
+ 40.81 6.90n 32.27 7.00n 26.71 7.10n 22.15 7.20n 19.54 7.30n 17.59 7.40n
+ 16.48 7.50n 15.48 7.60n 14.42 7.70n 13.45 7.80n 11.84 7.90n 9.98 8.00n 8.16
+ 8.10n 6.53 8.20n 5.26 8.30n 4.07 8.40n 3.26 8.50n 2.51 8.60n 2.02 8.70n
+ 1.58 8.80n 1.30 8.90n 1.05 9.00n 0.89 9.10n 0.74 9.20n 0.65 9.30n 0.57
+ 9.40n 0.51 9.50n 0.46 9.60n 0.42 9.70n 0.39 9.80n 0.37 9.90n 0.34 10.00n
+ -25.22 10.10n 27.11 10.20n 86.21 10.30n 120.38 10.40n 118.49 10.50n 108.39
+ 10.60n 118.87 10.70n 126.30 10.80n 117.32 10.90n 122.27 11.00n 146.96
+ 11.10n 150.26 11.20n 132.20 11.30n 109.31 11.40n 94.94 11.50n 106.38 11.60n
+ 164.63 11.70n 210.77 11.80n 239.27 11.90n 261.75 12.00n 293.44 12.10n
+ 345.13 12.20n 433.84 12.30n 504.09 12.40n 518.28 12.50n 562.74 12.60n
+ 588.92 12.70n 573.20 12.80n 510.58 12.90n 428.34 13.00n 356.07 13.10n
+ 296.11 13.20n 245.20 13.30n 195.45 13.40n 154.00 13.50n 120.46 13.60n 92.26
+ 13.70n 69.31 13.80n 52.83 13.90n 39.36 14.00n 28.89 14.10n 21.61 14.20n
+ 15.43 14.30n 11.33 14.40n 7.94 14.50n 5.75 14.60n 3.96 14.70n 2.84 14.80n
+ 1.93 14.90n 1.38 15.00n 19.20 15.10n 55.21 15.20n 163.35 15.30n 305.48
+ 15.40n 480.46 15.50n 477.68 15.60n 429.38 15.70n 394.03 15.80n 374.57
+ 15.90n 368.13 16.00n 364.50 16.10n 361.67 16.20n 375.92 16.30n 367.59
+ 16.40n 310.25 16.50n 255.11 16.60n 205.13 16.70n 160.88 16.80n 129.01
+ 16.90n 98.25 17.00n 78.74 17.10n 59.90 17.20n 48.93 17.30n 38.37 17.40n
+ 32.60 17.50n 28.03 17.60n 24.42 17.70n 21.47 17.80n 18.53 17.90n 15.47
+ 18.00n 12.61 18.10n 10.22 18.20n 8.15 18.30n 6.47 18.40n 5.10 18.50n 4.05
+ 18.60n 3.20 18.70n 2.57 18.80n 2.07 18.90n 1.70 19.00n 1.41 19.10n 1.19
+ 19.20n 1.02 19.30n 0.89 19.40n 0.78 19.50n 0.70 19.60n 0.63 19.70n 0.58
+ 19.80n 0.53 19.90n 0.48 20.00n -24.97) r=0
gload vddp 0 wave 0 1e-6

.control
save vddp
tran 20p 200n
let vmean = -1
let vlow = -1
meas tran vmean avg v(vddp) from=100n to=200n
meas tran vlow min v(vddp) from=100n to=200n
if vmean < 0 or vlow < 0
  echo "error: VDDP not measured"
  quit 1
end
let drop_mV = 1e3*(vdd_cs - vmean)
let peak_mV = 1e3*(vdd_cs - vlow)
echo "peak_drop_mV = $&peak_mV"
echo "drop_mV = $&drop_mV"
.endc
.end
