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
* Only the comparator is drawn, and its own wiring comes with its extracted netlist. The routing
* between blocks is an estimate: 40 fF on each top plate (about 200 um of metal 3 over the array),
* 20 fF on each clock line.
cwiretopp TOPP VSS 40f
cwiretopn TOPN VSS 40f
cwiresample SAMPLE VSS 20f
cwireckc CKC VSS 20f
cwirevcm VCM VSS 30f
.ends adc_analog
