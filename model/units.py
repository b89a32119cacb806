# Model unit currents from the compliance run

from model import bench, fit, sweep

PE_CODE = 13


def deck(units, zero, osdi):
    """A model run at MAIN 12 and PE 13 with OUT held at 1.0 V: zero level, then a rising edge and its window."""
    return f"""* Model unit currents
vdp dp 0 pwl(0 0 5n 0 5.1n 1.2)
vdn dn 0 pwl(0 1.2 5n 1.2 5.1n 0)
vout out 0 1.0
vled anode 0 0
ndriver dp dn out anode anode light driver_model
.model driver_model led_driver_model
+ i_zero={zero:.6g} i_main={sweep.NOMINAL_MAIN * units['main_unit']:.6g} i_pe={PE_CODE * units['pe_unit']:.6g}
.control
pre_osdi {osdi}
tran 2p 25n
let current = -i(vout)
meas tran zero_level find current at=4n
meas tran one_level find current at=24n
meas tran window_level max current from=5n to=15n
let main_unit = 1e3 * (one_level - zero_level) / {sweep.NOMINAL_MAIN}
let pe_unit = 1e3 * (window_level - one_level) / {PE_CODE}
echo "model_main_unit_ma = $&main_unit"
echo "model_pe_unit_ma = $&pe_unit"
.endc
.end
"""


def main(corner):
    corner.describe()

    # fit the units from this corner's compliance run
    _, figures = bench.run_block("compliance", corner)
    units = fit.fit_units(figures)
    (zero,) = fit.need(figures, "compliance", ["i_zero_ma_1v0"])

    # read the units back from the model's own output current
    osdi = bench.compile_model(corner.base / "model")
    output = bench.run_ngspice(corner.base / "model", deck(units, zero * 1e-3, osdi), 5)
    model = fit.need(fit.read_figures(output), "model", ["model_main_unit_ma", "model_pe_unit_ma"])
    print(f"model_main_unit_ma = {model[0]:.4f}")
    print(f"model_pe_unit_ma = {model[1]:.4f}")
    return 0


if __name__ == "__main__":
    bench.main(main)
