.subckt memory_core VSS BUS OUT D R G X PB PB_N PO PO_N VDDA

* memory device, 1 mV on the gate is 0.5% of its current
* gmid nmos L=7.5 table, gm/ID 4.8 at 1 uA
XMM D G VSS VSS sg13_hv_nmos w=1u l=7.5u
* 2025 um2 of cmim, 3.0 pF typical and 2.7 pF at bcs
XCH G VSS cap_cmim w=45u l=45u

* cascode
* gmid nmos L=1.0 table, gm/ID 16
XMC X R D VSS sg13_hv_nmos w=2u l=1u

* steering onto the bus, the pmos is off near 1 V and only adds range
* switch table, tgate L 0.6/0.5
XBN X PB BUS VSS sg13_hv_nmos w=1u l=0.6u
XBP X PB_N BUS VDDA sg13_hv_pmos w=2u l=0.5u

* steering onto the output, 1.0 to 2.0 V, where no lone nmos turns on at ss
* switch table, tgate L 0.6/0.5
XON X PO OUT VSS sg13_hv_nmos w=1u l=0.6u
XOP X PO_N OUT VDDA sg13_hv_pmos w=2u l=0.5u
.ends memory_core

.subckt gate_switch VSS G X PG PG_N

* gate switch and half-size dummy, both at minimum length for the least charge
* switch table, nmos L 0.45, W 0.5 row scaled to 0.6, 3.4 kOhm and 10 ns into 3 pF at tt
XMS G PG X VSS sg13_hv_nmos w=0.6u l=0.45u
XMSD G PG_N G VSS sg13_hv_nmos w=0.3u l=0.45u
.ends gate_switch

.subckt cascode_regulator VDDA VSS VBP IN OUT

* holds the memory drain at its own VGS, 0.64 V at tt and 0.53 V at hot ff,
* where the memory device needs 0.41 V
* gmid nmos L=1.0 table, gm/ID 17 at 0.2 uA
XMA OUT IN VSS VSS sg13_hv_nmos w=0.6u l=1u
* 0.2 uA from VBP, one fifth of the core's density per square
* gmid pmos L=10.0 table, gm/ID 7
XMAL OUT VBP VDDA VDDA sg13_hv_pmos w=2u l=10u
* 96 fF sets the loop's unity gain near 5 MHz, below the pole at the memory drain
XCR OUT VSS cap_cmim w=8u l=8u
.ends cascode_regulator

* the gate switch and the regulator are instances of their own, so the loop
* bench can open the sampling loop at G and the regulator loop at R
.subckt memory_cell VDDA VSS VBP BUS OUT PG PG_N PB PB_N PO PO_N
XCORE VSS BUS OUT D R G X PB PB_N PO PO_N VDDA memory_core
XSWITCH VSS G X PG PG_N gate_switch
XREG VDDA VSS VBP D R cascode_regulator
.ends memory_cell
