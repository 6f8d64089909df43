.subckt reference VDDA VSS VBP VBPC VBN VBNC

* core pair 1:8, delta VGS of 84 mV over rppd
* L 4 um lifts VBN for the cascoded diode at hot ff
* gmid nmos L=4.0 table, gm/ID 15 at 1 uA
XMN1 N1S VBN VSS VSS sg13_hv_nmos w=10u l=4u ng=2
* gmid nmos L=4.0 table, gm/ID 24
XMN8 N8S VBN NR VSS sg13_hv_nmos w=80u l=4u ng=8
* 322 squares of 260 ohm, sets 1.00 uA of master at code 14
XRS NR VSS VSS rppd w=1u l=322u
* gmid nmos L=1.0 table, gm/ID 23
XMNC1 VBN VBNC N1S VSS sg13_hv_nmos w=10u l=1u
* four times wider, so XMN8 gets the drain voltage of XMN1 over the rppd drop
* gmid nmos L=1.0 table, gm/ID 27
XMNC8 VBP VBNC N8S VSS sg13_hv_nmos w=40u l=1u ng=4

* pmos mirror 1:1, seventy trim dac units each
* gmid pmos L=70.0 table, gm/ID 7, 1.3e-8 A/um
XMP1 P1D VBP VDDA VDDA sg13_hv_pmos w=70u l=70u ng=70
XMP8 P8D VBP VDDA VDDA sg13_hv_pmos w=70u l=70u ng=70
* gmid pmos L=1.0 table, gm/ID 17
XMPC1 VBN VBPC P1D VDDA sg13_hv_pmos w=10u l=1u
XMPC8 VBP VBPC P8D VDDA sg13_hv_pmos w=10u l=1u

* low-voltage cascode bias, 0.25 uA a branch
* gmid pmos L=70.0 table, gm/ID 7
XMPB VBNC VBP VDDA VDDA sg13_hv_pmos w=17.5u l=70u ng=18
* gmid nmos L=10.5 table, gm/ID 5.7, puts VBNC 0.31 V above VBN
XMNB VBNC VBNC VSS VSS sg13_hv_nmos w=0.5u l=10.5u
* gmid nmos L=4.0 table, gm/ID 15, a quarter of XMN1
XMNB2 VBPC VBN VSS VSS sg13_hv_nmos w=2.5u l=4u
* gmid pmos L=12.0 table, gm/ID 2.9, leaves 0.43 V across the core pmos
XMPB2 VBPC VBPC VDDA VDDA sg13_hv_pmos w=0.5u l=12u

* start-up leg
* pull-up of about 0.15 uA, four long devices in series
XMSU1 SU1 VSS VDDA VDDA sg13_hv_pmos w=0.3u l=50u
XMSU2 SU2 VSS SU1 VDDA sg13_hv_pmos w=0.3u l=50u
XMSU3 SU3 VSS SU2 VDDA sg13_hv_pmos w=0.3u l=50u
XMSU4 START VSS SU3 VDDA sg13_hv_pmos w=0.3u l=50u
* senses core current, half a core device, sinks up to 0.5 uA
XMSS START VBN VSS VSS sg13_hv_nmos w=5u l=4u
* injection lifts the core and the cascode bias together
XMSI1 VDDA START VBN VSS sg13_hv_nmos w=1u l=1u
XMSI2 VDDA START VBNC VSS sg13_hv_nmos w=1u l=1u

* wire loads of the cascode nodes until drawn
XWN1 N1S VSS cparasitic c=5f
XWN8 N8S VSS cparasitic c=5f

* supply ripple filter
* VBPC hangs on a 0.25 uA diode (gmid pmos L=8.0 table, gm/ID 3.6) and took
* 112 mV/V of 1 MHz ripple against VDDA. 2 pF to VDDA cuts that to 26 mV/V.
XCBPC VBPC VDDA cap_cmim w=36.5u l=36.5u
* bottom plate on VDDA, metal5 to substrate 7.1 aF/um2 and 28 aF/um
XWCBPC VDDA VSS cparasitic c=13.5f
.ends reference
