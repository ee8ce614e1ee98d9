* miniwakeadc analog core: samplers, arrays, comparator and divider

.subckt adc_analog VINP VINN VCM VREF VDDA VSS PD SAMPLE CKC
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CMP CMPB

* SAMPLERS
xsamplep VINP TOPP SAMPLE VDDA VSS sampler
xsamplen VINN TOPN SAMPLE VDDA VSS sampler

* ARRAYS
xarrayp TOPP DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 VREF VSS cdac
xarrayn TOPN DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF VSS cdac

* COMPARATOR
xcomparator TOPP TOPN CKC CMP CMPB VDDA VSS comparator

* COMMON-MODE DIVIDER
xdivider PD VCM VDDA VSS cmdiv

* ESTIMATED WIRE LOADS
* The comparator and the arrays are drawn, and their own wiring, the top plates' over the arrays
* included, comes with their extracted netlists. The wiring between blocks stays an estimate until
* the macro is drawn: 20 fF on each top plate, 20 fF on each clock line and 30 fF on VCM.
cwiretopp TOPP VSS 20f
cwiretopn TOPN VSS 20f
cwiresample SAMPLE VSS 20f
cwireckc CKC VSS 20f
cwirevcm VCM VSS 30f
.ends adc_analog
