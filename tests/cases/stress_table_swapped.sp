two devices for the evaluator, in the other order
* hbt xb.QB  cb  bb  eb  QB
* hbt xa.QA  ca  ba  ea  QA
.end
