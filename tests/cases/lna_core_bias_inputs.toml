# ==============================================================================
# tests/cases/lna_core_bias_inputs.toml
# Bias inputs of the ideal lna_core for the bench tests
# ==============================================================================
ports = ["ibias_input", "ibias_source", "ibias_booster", "ibias_cascode", "ibias_stage2", "ibias_output"]
nodes = ["s1", "d1"]

[corner.tt]
current_a = [5e-05, 0.00014365, 8.5e-05, 5e-05, 0.0001526, 0.0001784]
port_v    = [1.30, 1.02, 0.74, 1.37, 0.90, 0.92]
node_v    = [0.53, 1.47]

[corner.ss_hot]
current_a = [1e-04, 0.0002873, 0.00017, 1e-04, 0.0003052, 0.0003568]
port_v    = [1.30, 1.02, 0.74, 1.37, 0.90, 0.92]
node_v    = [0.56, 1.16]
