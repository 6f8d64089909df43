yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sequencer
file mkdir $out

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer

synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# buffer the clock pin, which arrives with edges slower than the flops are characterised for
setattr -set clkbuf_sink 1 =sg13g2_dfrbp*/CLK
clkbufmap -buf sg13g2_buf_4 X:A
opt_clean -purge

# tie cells rather than rails for constants
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# registered outputs only, but for the decoded VALID
select -assert-none o:* o:VALID %d %ci1 o:* %d t:sg13g2_dfrbp* %d

check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr $out/sequencer.v
write_json $out/sequencer.json
