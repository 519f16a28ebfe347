tomxp device bench: sg13_lv Id at |VGS| = VDD and at 0 against W and L, and an inverter's FO4 delay
* Plain ngspice deck; signoff supplies the models, the corner's temperature and {vdd}.
* Each device has its own 0 V drain source, so one operating point gives every current.
* Currents are printed in nA per device as drawn (W in um is in the name).
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* nMOS on (VGS = VDS = VDD) and off (VGS = 0, VDS = VDD), pMOS the same from VDD; W/L in um

xon_n_040_013  don_n_040_013  vdd 0 0 sg13_lv_nmos w=0.4u l=0.13u
von_n_040_013  vdd don_n_040_013 0
xoff_n_040_013 doff_n_040_013 0   0 0 sg13_lv_nmos w=0.4u l=0.13u
voff_n_040_013 vdd doff_n_040_013 0
xon_n_015_013  don_n_015_013  vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u
von_n_015_013  vdd don_n_015_013 0
xoff_n_015_013 doff_n_015_013 0   0 0 sg13_lv_nmos w=0.15u l=0.13u
voff_n_015_013 vdd doff_n_015_013 0
xon_n_100_013  don_n_100_013  vdd 0 0 sg13_lv_nmos w=1.0u l=0.13u
von_n_100_013  vdd don_n_100_013 0
xoff_n_100_013 doff_n_100_013 0   0 0 sg13_lv_nmos w=1.0u l=0.13u
voff_n_100_013 vdd doff_n_100_013 0
xon_n_040_018  don_n_040_018  vdd 0 0 sg13_lv_nmos w=0.4u l=0.18u
von_n_040_018  vdd don_n_040_018 0
xoff_n_040_018 doff_n_040_018 0   0 0 sg13_lv_nmos w=0.4u l=0.18u
voff_n_040_018 vdd doff_n_040_018 0
xon_n_040_030  don_n_040_030  vdd 0 0 sg13_lv_nmos w=0.4u l=0.3u
von_n_040_030  vdd don_n_040_030 0
xoff_n_040_030 doff_n_040_030 0   0 0 sg13_lv_nmos w=0.4u l=0.3u
voff_n_040_030 vdd doff_n_040_030 0
xon_n_040_100  don_n_040_100  vdd 0 0 sg13_lv_nmos w=0.4u l=1.0u
von_n_040_100  vdd don_n_040_100 0
xoff_n_040_100 doff_n_040_100 0   0 0 sg13_lv_nmos w=0.4u l=1.0u
voff_n_040_100 vdd doff_n_040_100 0
xon_p_040_013  don_p_040_013  0   vdd vdd sg13_lv_pmos w=0.4u l=0.13u
von_p_040_013  don_p_040_013 0 0
xoff_p_040_013 doff_p_040_013 vdd vdd vdd sg13_lv_pmos w=0.4u l=0.13u
voff_p_040_013 doff_p_040_013 0 0
xon_p_015_013  don_p_015_013  0   vdd vdd sg13_lv_pmos w=0.15u l=0.13u
von_p_015_013  don_p_015_013 0 0
xoff_p_015_013 doff_p_015_013 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u
voff_p_015_013 doff_p_015_013 0 0
xon_p_100_013  don_p_100_013  0   vdd vdd sg13_lv_pmos w=1.0u l=0.13u
von_p_100_013  don_p_100_013 0 0
xoff_p_100_013 doff_p_100_013 vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u
voff_p_100_013 doff_p_100_013 0 0
xon_p_015_030  don_p_015_030  0   vdd vdd sg13_lv_pmos w=0.15u l=0.3u
von_p_015_030  don_p_015_030 0 0
xoff_p_015_030 doff_p_015_030 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.3u
voff_p_015_030 doff_p_015_030 0 0
xon_p_015_050  don_p_015_050  0   vdd vdd sg13_lv_pmos w=0.15u l=0.5u
von_p_015_050  don_p_015_050 0 0
xoff_p_015_050 doff_p_015_050 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.5u
voff_p_015_050 doff_p_015_050 0 0
xon_p_015_100  don_p_015_100  0   vdd vdd sg13_lv_pmos w=0.15u l=1.0u
von_p_015_100  don_p_015_100 0 0
xoff_p_015_100 doff_p_015_100 vdd vdd vdd sg13_lv_pmos w=0.15u l=1.0u
voff_p_015_100 doff_p_015_100 0 0
xon_p_040_100  don_p_040_100  0   vdd vdd sg13_lv_pmos w=0.4u l=1.0u
von_p_040_100  don_p_040_100 0 0
xoff_p_040_100 doff_p_040_100 vdd vdd vdd sg13_lv_pmos w=0.4u l=1.0u
voff_p_040_100 doff_p_040_100 0 0

* FO4: a chain of inverters (n 0.4/0.13, p 0.8/0.13); each stage drives the next and three copies of it
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends
.subckt inv3 a vdd vss
x1 a y1 vdd vss inv
x2 a y2 vdd vss inv
x3 a y3 vdd vss inv
.ends
vin in 0 pulse(0 {vdd} 1n 1n 1n 20n 40n)
xi0 in  s1 vdd 0 inv
xf1 in  vdd 0 inv3
xi1 s1  s2 vdd 0 inv
xf2 s1  vdd 0 inv3
xi2 s2  s3 vdd 0 inv
xf3 s2  vdd 0 inv3
xi3 s3  s4 vdd 0 inv
xf4 s3  vdd 0 inv3

.control
set num_threads=1
op
let in_040_013_on_na = i(von_n_040_013)*1e9
echo "in_040_013_on_na = $&in_040_013_on_na"
let in_040_013_off_na = i(voff_n_040_013)*1e9
echo "in_040_013_off_na = $&in_040_013_off_na"
let in_015_013_on_na = i(von_n_015_013)*1e9
echo "in_015_013_on_na = $&in_015_013_on_na"
let in_015_013_off_na = i(voff_n_015_013)*1e9
echo "in_015_013_off_na = $&in_015_013_off_na"
let in_100_013_on_na = i(von_n_100_013)*1e9
echo "in_100_013_on_na = $&in_100_013_on_na"
let in_100_013_off_na = i(voff_n_100_013)*1e9
echo "in_100_013_off_na = $&in_100_013_off_na"
let in_040_018_on_na = i(von_n_040_018)*1e9
echo "in_040_018_on_na = $&in_040_018_on_na"
let in_040_018_off_na = i(voff_n_040_018)*1e9
echo "in_040_018_off_na = $&in_040_018_off_na"
let in_040_030_on_na = i(von_n_040_030)*1e9
echo "in_040_030_on_na = $&in_040_030_on_na"
let in_040_030_off_na = i(voff_n_040_030)*1e9
echo "in_040_030_off_na = $&in_040_030_off_na"
let in_040_100_on_na = i(von_n_040_100)*1e9
echo "in_040_100_on_na = $&in_040_100_on_na"
let in_040_100_off_na = i(voff_n_040_100)*1e9
echo "in_040_100_off_na = $&in_040_100_off_na"
let ip_040_013_on_na = i(von_p_040_013)*1e9
echo "ip_040_013_on_na = $&ip_040_013_on_na"
let ip_040_013_off_na = i(voff_p_040_013)*1e9
echo "ip_040_013_off_na = $&ip_040_013_off_na"
let ip_015_013_on_na = i(von_p_015_013)*1e9
echo "ip_015_013_on_na = $&ip_015_013_on_na"
let ip_015_013_off_na = i(voff_p_015_013)*1e9
echo "ip_015_013_off_na = $&ip_015_013_off_na"
let ip_100_013_on_na = i(von_p_100_013)*1e9
echo "ip_100_013_on_na = $&ip_100_013_on_na"
let ip_100_013_off_na = i(voff_p_100_013)*1e9
echo "ip_100_013_off_na = $&ip_100_013_off_na"
let ip_015_030_on_na = i(von_p_015_030)*1e9
echo "ip_015_030_on_na = $&ip_015_030_on_na"
let ip_015_030_off_na = i(voff_p_015_030)*1e9
echo "ip_015_030_off_na = $&ip_015_030_off_na"
let ip_015_050_on_na = i(von_p_015_050)*1e9
echo "ip_015_050_on_na = $&ip_015_050_on_na"
let ip_015_050_off_na = i(voff_p_015_050)*1e9
echo "ip_015_050_off_na = $&ip_015_050_off_na"
let ip_015_100_on_na = i(von_p_015_100)*1e9
echo "ip_015_100_on_na = $&ip_015_100_on_na"
let ip_015_100_off_na = i(voff_p_015_100)*1e9
echo "ip_015_100_off_na = $&ip_015_100_off_na"
let ip_040_100_on_na = i(von_p_040_100)*1e9
echo "ip_040_100_on_na = $&ip_040_100_on_na"
let ip_040_100_off_na = i(voff_p_040_100)*1e9
echo "ip_040_100_off_na = $&ip_040_100_off_na"
tran 10p 80n
meas tran tf_fall when v(s2)='vdd/2' fall=1
meas tran tf_rise_in when v(s1)='vdd/2' rise=1
meas tran tr_rise when v(s2)='vdd/2' rise=1
meas tran tr_fall_in when v(s1)='vdd/2' fall=1
let fo4_fall_ps = (tf_fall - tf_rise_in)*1e12
let fo4_rise_ps = (tr_rise - tr_fall_in)*1e12
echo "fo4_fall_ps = $&fo4_fall_ps"
echo "fo4_rise_ps = $&fo4_rise_ps"
.endc
.end
