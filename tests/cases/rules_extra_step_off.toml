[rules]
source = "planted: npnG2_c one grid step under the kit"
grid = 0.005
Act_a = 0.15

[rules_extra]
source = "planted"
npnG2_c = 0.195
npnG2_e = 0.27

[layers]
source = "planted"
Activ = {drawing = [1, 0]}
