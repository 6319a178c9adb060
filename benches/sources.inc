* bench supplies, references and host controls, each through its source impedance
* the deck sets t_en and t_off, the times at which EN rises and falls

vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda_l 1
lvdda vdda_l VDDA 2n
vvccd vccd_src 0 {vccd}
rvccd vccd_src vccd_l 1
lvccd vccd_l VCCD 2n
vvref vref_src 0 {vref}
rvref vref_src vref_l 5
lvref vref_l VREF 2n
vvcm vcm_src 0 {vcm}
rvcm vcm_src VCM 1k

* bias current, on while EN is high
ibias 0 bias_s pwl(0 0 {t_en} 0 {t_en+1n} 5u {t_off} 5u {t_off+1n} 0)
vbsense bias_s IBIAS 0
rbias IBIAS 0 10meg
cbias IBIAS 0 1p

vrst rst_src 0 pwl(0 0 0.2u 0 0.201u {vccd})
rrst rst_src RST_N 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+1n} {vccd} {t_off} {vccd} {t_off+1n} 0)
ren en_src EN 50
vcal cal_src 0 0
rcal cal_src CAL 50
