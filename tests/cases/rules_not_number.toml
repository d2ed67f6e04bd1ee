[rules]
source = "planted: a rule given as a word"
grid = 0.005
Act_a = "narrow"

[rules_extra]
source = "planted"
npnG2_c = 0.2

[layers]
source = "planted"
Activ = {drawing = [1, 0]}
