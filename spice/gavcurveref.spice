* gavcurveref assembly

.subckt gavcurveref VDDA VDDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF

* Close the core loop at the op-amp output
xblocks VDDA VDDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF gate gate gavcurveref_open

.ends gavcurveref

* The macro with its core loop open between the op-amp output (drive) and the leg gates (gate).
* Only the loop bench opens it, so the stability row sees the same blocks and wire loads as every other bench.
.subckt gavcurveref_open VDDA VDDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF drive gate

* Enables at VDDA level
xpdshift VDDA VDDD VSS PD en en_b gcr_pdshift

* Trim bits at VDDA level, both outputs low while en is low
xtrimshift3 VDDA VDDD VSS en en_b TRIM3 t3 t3_b gcr_trimshift
xtrimshift2 VDDA VDDD VSS en en_b TRIM2 t2 t2_b gcr_trimshift
xtrimshift1 VDDA VDDD VSS en en_b TRIM1 t1 t1_b gcr_trimshift
xtrimshift0 VDDA VDDD VSS en en_b TRIM0 t0 t0_b gcr_trimshift

* Bias, start-up and op-amp
xbias VDDA VSS en en_b bn bp casp casn gcr_bias
xstartup VDDA VSS en en_b iptat na bn gate gcr_startup
xopamp VDDA VSS en en_b na nb bp drive stage1 gcr_opamp

* Core and squarer, both into the top of the output branch
xcore VDDA VSS en gate casp casn na nb ia ia2 iptat vtop r3top gcr_core
xsquarer VDDA VSS en en_b ia ia2 iptat vtop gcr_squarer

* Trim string and tap selection
xtrim VSS en_b vtop r3top t3 t3_b t2 t2_b t1 t1_b t0 t0_b VREF gcr_trim

* Estimate the wire loads between blocks
* Each net runs 50 to 150 um on Metal2 or Metal3 at about 0.1 fF/um.
cwire_en en VSS 20f
cwire_en_b en_b VSS 20f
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
cwire_vtop vtop VSS 10f
cwire_r3top r3top VSS 10f
cwire_vref VREF VSS 10f
cwire_t3 t3 VSS 10f
cwire_t3_b t3_b VSS 10f
cwire_t2 t2 VSS 10f
cwire_t2_b t2_b VSS 10f
cwire_t1 t1 VSS 10f
cwire_t1_b t1_b VSS 10f
cwire_t0 t0 VSS 10f
cwire_t0_b t0_b VSS 10f

.ends gavcurveref_open
