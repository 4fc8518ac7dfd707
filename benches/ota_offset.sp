OTA input-referred offset with its bias, in unity feedback

* The SC CMFB has no DC path, so as in ota_ac a helper drives cmc through 1 Gohm to the level
* the refresh reaches. The inputs follow the differential output around VCMI, which closes a
* unity-gain loop, so the input difference equals the offset within 1/A.
xota gp gn op on cmc vbcm ibias vdda 0 ota
xcmfb op on cmf vcm vbcm hi lo lo hi vdda 0 cmfb
iib vdda ibias 2u
ehelp cmdc 0 value={v(vbcm) + 0.5*(v(op) + v(on)) - v(vcm)}
rhelp cmdc cmf 1e9
rcm cmf cmc 1

vsup vdda 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {0.3*vdd}
vhi hi 0 {vdd}
vlo lo 0 0

efp gp vcmi value={0.5*(v(op) - v(on))}
efn gn vcmi value={-0.5*(v(op) - v(on))}
cop op 0 0.6p
con on 0 0.6p

.control
set num_threads=1
op
let vos_mv = (v(gp) - v(gn))*1e3
let output_cm_v = 0.5*(v(op) + v(on))
print vos_mv output_cm_v
.endc
.end
