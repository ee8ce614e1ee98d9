* Analog core whose clock line has no wire load
.subckt adc_analog TOPP TOPN SAMPLE CKC VSS
cwiretopp TOPP VSS 17f
cwiresample SAMPLE VSS 23f
.ends adc_analog
