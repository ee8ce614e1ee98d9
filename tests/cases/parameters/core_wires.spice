* Analog core with unequal wire loads, and a load on TOPN that must not be taken for TOPP
.subckt adc_analog TOPP TOPN SAMPLE CKC VSS
cwiretopn TOPN VSS 11f
cwiretopp TOPP VSS 17f
cwiresample SAMPLE VSS 23f
cwireckc CKC VSS 29f
.ends adc_analog
