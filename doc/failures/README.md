# Design failures

Each note here records a version that did not work, why, and what fixed it. Every run that the
notes name simulated the schematic netlists with the kit's models. No block was drawn and no model
was used in any of them.
