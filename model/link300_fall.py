# Link at 300 Mb/s with FALL high at the codes that the model picks

from model import bench, sweep

LINK_DECK = "benches/link300.sp"


def sweep_falling(corner, parameters, osdi):
    """The FALL low pick among the windows about half a bit, then the staged FALL high sweep."""
    half_bit = sweep.half_bit_codes(parameters)
    print(f"DLY codes within 10% of half a bit: {', '.join(map(str, half_bit)) or 'none, so every code'}")
    low_runs = [run for run in sweep.fast_runs(parameters) if not half_bit or run[2][1] in half_bit]
    low = bench.run_models(corner, parameters, osdi, bench.halves("fast", low_runs, sweep.FAST))
    picked = sweep.pick_fast(low, half_bit)
    print(f"FALL low pick: PE {picked[0]}, DLY {picked[1]}, model eye {low[picked]['eye_pct']:.2f}%")

    falling = {}
    for stage in (1, 2, 3):
        codes = [codes for codes in sweep.fall_stage_codes(stage, picked) if codes not in falling]
        falling |= bench.run_models(corner, parameters, osdi,
                                    bench.halves(f"fall{stage}", sweep.fall_runs(parameters, codes), sweep.FAST))
        picked = sweep.pick_fall(falling)
        print(f"FALL high stage {stage}: PE {picked[0]}, DLY {picked[1]}, FDLY {picked[2]}, "
              f"model eye {falling[picked]['eye_pct']:.2f}%", flush=True)
    bench.write_sweep(corner.base / "model_sweep.csv", fast=low, falling=falling)
    return picked, falling[picked]


def main(corner):
    corner.describe()
    if "FALL" not in bench.driver_ports():
        raise bench.RunError("the led_driver subcircuit has no FALL pin, so the falling-edge mode can't run")

    # fit the model from this corner's block runs, the falling windows included
    parameters, osdi = bench.fit_model(corner, falling=True)
    (pe_code, dly_code, fdly_code), model = sweep_falling(corner, parameters, osdi)

    # run the transistors at the picked codes with FALL high
    print(f"running the transistor link at PE {pe_code}, DLY {dly_code} and FDLY {fdly_code}", flush=True)
    changes = f".param pe_code={pe_code} dly_code={dly_code} fall=1 fdly_code={fdly_code}"
    result, figures, levels = bench.transistor_link(
        corner, "link", LINK_DECK, changes, bench.LINK_BIT_S, bench.LINK_FIRST_BIT_S, bench.LINK_PREAMBLE,
        bench.LINK_DATA_START_S)

    bench.print_link(result, figures, levels)
    print(f"pe_code = {pe_code}")
    print(f"dly_code = {dly_code}")
    print(f"fdly_code = {fdly_code}")
    print(f"model_eye_pct = {model['eye_pct']:.3f}")
    print(f"model_error_pp = {abs(result['eye_pct'] - model['eye_pct']):.3f}")
    print(f"model_window_ns = {1e9 * parameters[f'window_{dly_code}']:.4f}")
    print(f"model_fall_window_ns = {1e9 * parameters[f'fall_window_{fdly_code}']:.4f}")
    return 0


if __name__ == "__main__":
    bench.main(main)
