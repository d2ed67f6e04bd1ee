two devices for the evaluator
* hbt xa.QA  ca  ba  ea  QA
* hbt xb.QB  cb  bb  eb  QB
.end
