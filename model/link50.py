# Link at 50 Mb/s at the main code that the model picks

from model import bench, sweep

LINK_DECK = "benches/link50.sp"
BIT_S, FIRST_BIT_S, PREAMBLE, DATA_START_S = 20e-9, 5020e-9, 16, 4700e-9


def main(corner):
    corner.describe()

    # fit the model from this corner's block runs
    parameters, osdi = bench.fit_model(corner)

    # pick the 300 Mb/s codes among the windows about half a bit, as link300 does
    half_bit = sweep.half_bit_codes(parameters)
    print(f"DLY codes within 10% of half a bit: {', '.join(map(str, half_bit)) or 'none, so every code'}")
    fast_runs = [run for run in sweep.fast_runs(parameters) if not half_bit or run[2][1] in half_bit]
    jobs = [("fast", fast_runs, sweep.FAST), ("slow", sweep.slow_runs(parameters), sweep.SLOW)]
    eyes = bench.run_models(corner, parameters, osdi, jobs)
    fast = {key: eyes[key] for key in eyes if isinstance(key, tuple)}
    slow = {key: eyes[key] for key in eyes if isinstance(key, int)}
    bench.write_sweep(corner.base / "model_sweep.csv", fast=fast, slow=slow)
    pe_code, dly_code = sweep.pick_fast(fast, half_bit)
    picked = fast[(pe_code, dly_code)]
    main_code = sweep.pick_slow(slow, picked["eye_pct"] / 100 * picked["step"])
    for code, result in sorted(slow.items()):
        print(f"model eye {result['eye_pct']:.2f}% at 50 Mb/s, main {code}, "
              f"opening {1e3 * result['step'] * result['eye_pct'] / 100:.1f} mV")

    # run the transistors at the picked main code
    print(f"running the transistor link at 50 Mb/s and MAIN {main_code}", flush=True)
    result, figures, levels = bench.transistor_link(
        corner, "link", LINK_DECK, f".param main_code={main_code}", BIT_S, FIRST_BIT_S, PREAMBLE, DATA_START_S)

    bench.print_link(result, figures, levels)
    print(f"led_current_ma = {1e3 * levels['mean']:.4f}")
    print(f"main_code_50 = {main_code}")
    print(f"pe_code = {pe_code}")
    print(f"dly_code = {dly_code}")
    print(f"model_eye_50_pct = {slow[main_code]['eye_pct']:.3f}")
    print(f"model_error_50_pp = {abs(result['eye_pct'] - slow[main_code]['eye_pct']):.3f}")
    return 0


if __name__ == "__main__":
    bench.main(main)
