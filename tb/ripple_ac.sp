ISECOP supply ripple into the bias lines and the master, small signal

.param vdd=3.3 code=14

Xref VDDA 0 VBP VBPC VBN VBNC reference
Xdac VDDA 0 VBP VBPC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IDAC trim_dac
Xmir VDDA 0 IDAC VBNC VBPC BUS TEST 0 VDDA 0 master_mirror
XWVBP VBP 0 cparasitic c=50f
XWVBPC VBPC 0 cparasitic c=50f
XWVBN VBN 0 cparasitic c=50f
XWVBNC VBNC 0 cparasitic c=50f

* a sampling cell holds BUS near 1 V, here a source that reads the master
VDDA VDDA 0 DC {vdd} AC 1
VBUS BUS 0 1.0
VTEST TEST 0 1.0
ET4 TRIM4 0 VDDA 0 {floor(code/16)}
ET3 TRIM3 0 VDDA 0 {floor(code/8)-2*floor(code/16)}
ET2 TRIM2 0 VDDA 0 {floor(code/4)-2*floor(code/8)}
ET1 TRIM1 0 VDDA 0 {floor(code/2)-2*floor(code/4)}
ET0 TRIM0 0 VDDA 0 {code-2*floor(code/2)}

.control
op
let master_dc = abs(i(VBUS))
set master_dc = $&master_dc

* pmos lines as their gate-source ripple, nmos lines against VSS, in mV a volt
foreach band 100k 1meg
  ac lin 1 $band $band
  let value = abs(1 - v(VBP)) * 1000
  echo "vbp_mv_per_v_$band = $&value"
  let value = abs(1 - v(VBPC)) * 1000
  echo "vbpc_mv_per_v_$band = $&value"
  let value = abs(1 - v(xmir.fold)) * 1000
  echo "fold_mv_per_v_$band = $&value"
  let value = abs(v(VBN)) * 1000
  echo "vbn_mv_per_v_$band = $&value"
  let value = abs(v(VBNC)) * 1000
  echo "vbnc_mv_per_v_$band = $&value"
  let value = abs(v(IDAC)) * 1000
  echo "idac_mv_per_v_$band = $&value"
  let value = abs(i(VBUS)) / $master_dc * 100
  echo "master_pct_per_v_$band = $&value"
end
.endc
.end
