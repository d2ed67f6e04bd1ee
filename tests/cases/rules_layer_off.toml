[rules]
source = "planted: Metal1 pin on the wrong datatype"
grid = 0.005
Act_a = 0.15

[rules_extra]
source = "planted"
npnG2_c = 0.2

[layers]
source = "planted"
Activ = {drawing = [1, 0]}
Metal1 = {drawing = [8, 0], pin = [8, 1]}
