* Single-supply differential input driver: common mode from VCM, outputs clamped to the rails,
* 1 kOhm into each input. VD carries the wanted differential voltage.

.subckt input_driver VD VCM INP INN VSS

* COMMON-MODE PIN LOAD
* The driver's own common-mode input, 2 pF and no DC current.
cpin VCM VSS 2p

* OUTPUTS
bplus outp VSS v = max(0, min(vdd, v(VCM) + v(VD) / 2))
bminus outn VSS v = max(0, min(vdd, v(VCM) - v(VD) / 2))
rplus outp INP 1k
rminus outn INN 1k
.ends input_driver
