[rules]
source = "planted: Act_b one grid step over the kit"
grid = 0.005
Act_a = 0.15
Act_b = 0.215
Cnt_a = 0.16

[rules_extra]
source = "planted"
npnG2_c = 0.2

[layers]
source = "planted"
Activ = {drawing = [1, 0]}
