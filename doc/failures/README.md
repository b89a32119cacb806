# Design failures

Each note here records a version that did not work, why, and what fixed it. The notes on the
output_array layout name runs on the drawn array. Every other note's runs simulated the schematic
netlists with the kit's models. No model was used in any of them.
