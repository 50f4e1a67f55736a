// defaults for a bench compiled by hand; model/characterise.py defines both
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif
`ifndef MODEL_STEP
`define MODEL_STEP 50.0e-12
`endif
