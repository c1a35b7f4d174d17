* gavcurveref assembly

.subckt gavcurveref VDDA VDDD VSS PD VREF

* Close the core loop at the op-amp output
xblocks VDDA VDDD VSS PD VREF gate gate gavcurveref_open

.ends gavcurveref

* The macro with its core loop open between the op-amp output (drive) and the leg gates (gate).
* Only the loop bench opens it, so the stability row sees the same blocks and wire loads as every other bench.
.subckt gavcurveref_open VDDA VDDD VSS PD VREF drive gate

* Enables at VDDA level
xpdshift VDDA VDDD VSS PD en en_b gcr_pdshift

* Bias, start-up and op-amp
xbias VDDA VSS en en_b bn bp casp casn gcr_bias
xstartup VDDA VSS en en_b iptat na bn gate gcr_startup
xopamp VDDA VSS en en_b na nb bp drive stage1 gcr_opamp

* Core and squarer
xcore VDDA VSS en en_b gate casp casn na nb ia ia2 iptat tap VREF gcr_core
xsquarer VDDA VSS en en_b ia ia2 iptat tap gcr_squarer

* Estimate the wire loads between blocks
* Each net runs 50 to 150 um on Metal2 or Metal3 at about 0.1 fF/um.
cwire_en en VSS 15f
cwire_en_b en_b VSS 15f
cwire_gate gate VSS 10f
cwire_casp casp VSS 10f
cwire_casn casn VSS 5f
cwire_bp bp VSS 5f
cwire_bn bn VSS 5f
cwire_na na VSS 8f
cwire_nb nb VSS 8f
cwire_stage1 stage1 VSS 5f
cwire_ia ia VSS 5f
cwire_ia2 ia2 VSS 5f
cwire_iptat iptat VSS 5f
cwire_tap tap VSS 5f
cwire_vref VREF VSS 10f

.ends gavcurveref_open
