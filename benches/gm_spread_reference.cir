* ------------------------------------------------------------------------------
* gm_spread_reference.cir    constant-gm bias reference for the Gm spread study
* ------------------------------------------------------------------------------
* PMOS beta multiplier on an rppd resistor, included by gm_spread.cir. MP1
* runs at the input pair's current density (65 uA over 19.68/0.5 um), so its
* gm/Id follows the pair's. XMN3 sinks eight times the branch current from
* the gm-stage's ibias port.

.subckt gm_spread_reference out vdda vss

* core, K = 4
XMP1 p1 p1 vdda vdda sg13_lv_pmos w=0.38u l=0.5u ng=1
XMP2 n2 p1 r    r    sg13_lv_pmos w=1.52u l=0.5u ng=4
XMN1 p1 n2 vss  vss  sg13_lv_nmos w=1u l=4u ng=1
XMN2 n2 n2 vss  vss  sg13_lv_nmos w=1u l=4u ng=1

* The length puts ibias at ss, 125 C inside the 10.49 to 10.86 uA that meet
* both 0.5 mS and the 330 uA budget there; it was set for that corner alone.
XR1  vdda r vss rppd w=0.5u l=192u

* output
XMN3 out n2 vss vss sg13_lv_nmos w=8u l=4u ng=8

* start-up, off once n2 rises
XMS1 s  vss vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1
XMS2 s  n2  vss  vss  sg13_lv_nmos w=1u l=4u ng=1
XMS3 p1 s   n2   vss  sg13_lv_nmos w=0.15u l=0.5u ng=1

.ends gm_spread_reference
