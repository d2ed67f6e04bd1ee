[rules]
source = "planted: a rule that the kit does not have"
grid = 0.005
Act_a = 0.15
Act_z = 0.15

[rules_extra]
source = "planted"
npnG2_c = 0.2

[layers]
source = "planted"
Activ = {drawing = [1, 0]}
