# Rows of the datasheet generator's test case
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "settling"
figure = "settle.error_pct_fs"
max = 0.05
at = {temp = [-40, 85]}
unit = "% FS"

[[spec]]
name = "residue_error"
figure = "trim.residue_err_pct_fs"
max = 0.1
unit = "% FS"

[[spec]]
name = "comparator_offset_hi"
figure = "cmp.offset_hi_mv"
max = 10
samples = 30
statistic = "sigma"
corners = ["tt"]
reason = "mismatch at typical"
unit = "mV"

[[spec]]
name = "model_agreement"
figure = "model.agree_pct_fs"
max = 0.05
corners = ["tt"]
reason = "model against transistors at typical"
unit = "% FS"

[[spec]]
name = "settling_20msps"
figure = "settle.error_pct_fs"
max = 0.05
at = {temp = [85], fsample = 20e6}
stretch = true
unit = "% FS"
