# limits for the datasheet reader tests
kind = "models"

[models]
no_liberty = "a reason, with a comma"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"

[[spec]]
name = "gain"
figure = "channel.gain_mv_fc"
min = 0.7
max = 1.3
unit = "mV/fC"
corners = ["typical", slow]
about = "Conversion gain, falling from the baseline"

[[spec]]
name = "enc_typical"
figure = "enc.enc_e"
max = 400
stretch = true
