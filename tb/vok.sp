* CLADS VOK detector bench

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* SLEEP CONTROL
Vslp slp_source 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
Xdrive_slp slp slp_source vbench 0 sg13g2_buf_2

* VDDP FORCING
* Open in the release run. In the trip run it holds VDDP at 80% of VDD through sleep and ramps it
* to VDD over 1 us, overriding the header; a sample that trips below 80% reads as 80%.
.param rforce=1e12
Vforce force 0 PWL(0 {0.8*vdd} 20n {0.8*vdd} 1020n {vdd})
Rforce force vddp {rforce}

* BLOCK
Xpower slp vok vddp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwla0 wwla1 wwla2 wwla3 wwla4 wwla5 wwla6 wwla7 wwla8 wwla9 wwla10 wwla11 wwla12 wwla13 wwla14 wwla15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ vvss0 vvss1 vvss2 vvss3 vvss4 vvss5 vvss6 vvss7 vvss8 vvss9 vvss10 vvss11 vvss12 vvss13 vvss14 vvss15
+ vdd 0 clads_power

* PERIPHERY ON VDDP
* Estimate of the rows, columns, sense and timing blocks' load, besides the block's own 1 pF.
Cperiphery vddp 0 2p

* ARRAY LINE LOADS, from the extracted array
Cwl0 wl0 0 19f
Cwl1 wl1 0 19f
Cwl2 wl2 0 19f
Cwl3 wl3 0 19f
Cwl4 wl4 0 19f
Cwl5 wl5 0 19f
Cwl6 wl6 0 19f
Cwl7 wl7 0 19f
Cwl8 wl8 0 19f
Cwl9 wl9 0 19f
Cwl10 wl10 0 19f
Cwl11 wl11 0 19f
Cwl12 wl12 0 19f
Cwl13 wl13 0 19f
Cwl14 wl14 0 19f
Cwl15 wl15 0 19f
Cvvss0 vvss0 0 13f
Cvvss1 vvss1 0 13f
Cvvss2 vvss2 0 13f
Cvvss3 vvss3 0 13f
Cvvss4 vvss4 0 13f
Cvvss5 vvss5 0 13f
Cvvss6 vvss6 0 13f
Cvvss7 vvss7 0 13f
Cvvss8 vvss8 0 13f
Cvvss9 vvss9 0 13f
Cvvss10 vvss10 0 13f
Cvvss11 vvss11 0 13f
Cvvss12 vvss12 0 13f
Cvvss13 vvss13 0 13f
Cvvss14 vvss14 0 13f
Cvvss15 vvss15 0 13f
Cwwla0 wwla0 0 22f
Cwwla1 wwla1 0 22f
Cwwla2 wwla2 0 22f
Cwwla3 wwla3 0 22f
Cwwla4 wwla4 0 22f
Cwwla5 wwla5 0 22f
Cwwla6 wwla6 0 22f
Cwwla7 wwla7 0 22f
Cwwla8 wwla8 0 22f
Cwwla9 wwla9 0 22f
Cwwla10 wwla10 0 22f
Cwwla11 wwla11 0 22f
Cwwla12 wwla12 0 22f
Cwwla13 wwla13 0 22f
Cwwla14 wwla14 0 22f
Cwwla15 wwla15 0 22f
Cwwlb0 wwlb0 0 20f
Cwwlb1 wwlb1 0 20f
Cwwlb2 wwlb2 0 20f
Cwwlb3 wwlb3 0 20f
Cwwlb4 wwlb4 0 20f
Cwwlb5 wwlb5 0 20f
Cwwlb6 wwlb6 0 20f
Cwwlb7 wwlb7 0 20f
Cwwlb8 wwlb8 0 20f
Cwwlb9 wwlb9 0 20f
Cwwlb10 wwlb10 0 20f
Cwwlb11 wwlb11 0 20f
Cwwlb12 wwlb12 0 20f
Cwwlb13 wwlb13 0 20f
Cwwlb14 wwlb14 0 20f
Cwwlb15 wwlb15 0 20f

* ANALYSIS
.options method=gear reltol=1e-4 rshunt=1e12
.save v(slp) v(vok) v(vddp) v(vdd) i(VDD)

.control
set num_threads=1

* RELEASE, SLP falling at 5 ns with VDDP collapsed
tran 10p 30n 0 50p
let half = 0.5*v(vdd)[0]
meas tran vok_peak max v(vok) from=5n
if vok_peak > half
  meas tran t_slp when v(slp)=$&half fall=1
  meas tran t_vok when v(vok)=$&half rise=1 td=5n
  meas tran vddp_vok find v(vddp) when v(vok)=$&half rise=1 td=5n
  let release_ns = 1e9*(t_vok - t_slp)
  let vddp_release_pct = 100*vddp_vok/v(vdd)[0]
  echo "release_ns = $&release_ns"
  echo "vddp_release_pct = $&vddp_release_pct"
  echo "missed = 0"
  meas tran awake_charge integ i(VDD) from=20n to=30n
  let awake_ua = -1e6*awake_charge/10n
  echo "awake_ua = $&awake_ua"
else
  echo "missed = 1"
end

* TRIP, VDDP ramped from 80% of VDD at 20 ns to VDD at 1020 ns
alterparam rforce=0.1
reset
* A 2 ns step moves VDDP by 0.04% of VDD; 0.2 ns gave the same trip points to 0.001% of VDD.
tran 100p 1040n 0 2n
let half = 0.5*v(vdd)[0]
meas tran trip_peak max v(vok) from=5n
if trip_peak > half
  meas tran vddp_trip find v(vddp) when v(vok)=$&half rise=1 td=5n
  let trip_pct = 100*vddp_trip/v(vdd)[0]
  echo "trip_pct = $&trip_pct"
  echo "no_trip = 0"
else
  echo "no_trip = 1"
end
quit
.endc
.end
