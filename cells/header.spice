* ============================================================================
* header.spice : PMOS array-supply header with Miller-ramped gate
* ============================================================================
* The ramp is set by the gate drive. Once the switch conducts, the MIM from
* gate to vdda holds the gate on a Miller plateau, so vdda rises at about
* I/Cm whatever the load, and the wide switch cannot step the supply.

.subckt header pwr_en vdda vdd vss

* enable inverter
xinv_p pwr_b pwr_en vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xinv_n pwr_b pwr_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* power switch
* 800 um: under 2.5% of VDD lost at the 6 mA restore load at ss_cold
xsw vdda gate vdd vdd sg13_lv_pmos w=800u l=0.13u ng=160

* gate off while pwr_en is low
* also holds the switch off while VDD powers up with pwr_en low
xoff gate pwr_en vdd vdd sg13_lv_pmos w=2.0u l=0.13u

* gate ramp
* about 3 uA through rhigh sets the plateau slope with the Miller capacitor
xramp_r gate ramp_n vss rhigh w=0.5e-6 l=55e-6
xramp_n ramp_n pwr_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmiller gate vdda cap_cmim w=30e-6 l=30e-6

* array discharge while off
* vdda (a few pF) falls to VSS within about 50 ns of pwr_en falling
xdis vdda pwr_b vss vss sg13_lv_nmos w=4.0u l=0.13u

.ends header
