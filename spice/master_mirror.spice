.subckt master_mirror VDDA VSS IDAC VBNC VBPC BUS TEST TEST_H TEST_HB PARK

* input diode, cascoded
* gmid nmos L=4.0 table, gm/ID 10 at 1 uA, narrow so that its VGS leaves the cascode room at hot ff
XMN1 N1 IDAC VSS VSS sg13_hv_nmos w=3u l=4u
* gmid nmos L=1.0 table, gm/ID 28, wide so that VBNC leaves 0.33 V across XMN1
XMNC1 IDAC VBNC N1 VSS sg13_hv_nmos w=80u l=1u ng=8

* fold to pmos
XMN2 N2 IDAC VSS VSS sg13_hv_nmos w=3u l=4u
XMNC2 FOLD VBNC N2 VSS sg13_hv_nmos w=80u l=1u ng=8
* gmid pmos L=10.0 table, gm/ID 7, the core's density so VBPC fits
XMP1 P1 FOLD VDDA VDDA sg13_hv_pmos w=10u l=10u ng=2
* gmid pmos L=1.0 table, gm/ID 17
XMPC1 FOLD VBPC P1 VDDA sg13_hv_pmos w=10u l=1u

* output onto the bus
XMP2 P2 FOLD VDDA VDDA sg13_hv_pmos w=10u l=10u ng=2
* two fingers share one drain, which halves the n-well junction that carries
* supply ripple into BUS
XMPC2 BUS VBPC P2 VDDA sg13_hv_pmos w=10u l=1u ng=2

* test steering
* switch table, nmos L 0.6 carries BUS near 1.0 V, the pmos helps above 1.5 V
XTN BUS TEST_H TEST VSS sg13_hv_nmos w=1u l=0.6u
XTP BUS TEST_HB TEST VDDA sg13_hv_pmos w=2u l=0.5u ng=2

* bus keeper
* While no cell and no TEST holds BUS the master parks on a diode the size of a
* memory device, so BUS stays at the voltage a sampling cell will hold and the
* mirror's output devices stay in saturation.
* switch table, nmos L 0.6, BUS below 1 V with PARK at VDDA
XKS BUS PARK KD VSS sg13_hv_nmos w=1u l=0.6u
* gmid nmos L=7.5 table, gm/ID 4.8 at 1 uA, as the memory device
XKD KD KD VSS VSS sg13_hv_nmos w=1u l=7.5u

* supply ripple filter
* FOLD follows VDDA only through the fold pmos gates, so its junctions to VSS
* and the ripple of the fold current moved the master by 20 %/V at 1 MHz.
* 20 pF to VDDA puts the gate pole near 50 kHz (gmid pmos L=10.0 table, gm/ID 7).
XCF FOLD VDDA cap_cmim w=115u l=115u
* bottom plate on VDDA, metal5 to substrate 7.1 aF/um2 and 28 aF/um
XWCF VDDA VSS cparasitic c=107f
.ends master_mirror
