
# Trim register with the macro, a test case of the rows that bench trim_step brings

[[bench]]
name = "trim_step"
command = "python3 -m gavcurveref.trim_step"
cell = ["gcr_core", "gcr_opamp", "gcr_bias", "gcr_startup", "gcr_squarer", "gcr_pdshift", "gcr_trimshift", "gcr_trim"]
as_printed = ["code15_error_mv", "code0_error_mv"]

[[spec]]
name = "trim_register_code15"
figure = "trim_step.code15_error_mv"
min = -1
max = 1
unit = "mV"
at = { temp = 27 }
about = "VREF at code 15 loaded by gcr_trimctl against code 15 through ideal drivers, 27 C, every corner"

[[spec]]
name = "trim_register_code0"
figure = "trim_step.code0_error_mv"
min = -1
max = 1
unit = "mV"
at = { temp = 27 }
about = "VREF at code 0 loaded by gcr_trimctl against code 0 through ideal drivers, 27 C, every corner"
