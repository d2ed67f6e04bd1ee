[rules]
source = "planted: cut short"
grid = 0.005
Act_a = 0.15
Act_b = 
[rules_extra
