# Mirror reference without a cascode

With only a series switch above the reference device, its drain sat near 0.45 V while the unit source devices sat near 0.25 V, and the main units carried 0.54 mA instead of 0.6 mA at the slow corner (array bench with ideal VCAS of 1.3 V). Each reference now copies the whole unit stack (an hv cascode finger on VCAS, a series switch and one source finger), so its source device sees the same drain voltage as the units. The unit current is now within 3% of its target at the slow corner.
