# Link at 300 Mb/s at the codes that the model picks

from model import bench, sweep

LINK_DECK = "benches/link300.sp"


def main(corner):
    corner.describe()

    # fit the model from this corner's block runs
    parameters, osdi = bench.fit_model(corner)

    # sweep the codes and pick them
    jobs = bench.halves("fast", sweep.fast_runs(parameters), sweep.FAST) + [("slow", sweep.slow_runs(parameters), sweep.SLOW)]
    eyes = bench.run_models(corner, parameters, osdi, jobs)
    fast = {key: eyes[key] for key in eyes if isinstance(key, tuple)}
    slow = {key: eyes[key] for key in eyes if isinstance(key, int)}
    bench.write_sweep(corner.base / "model_sweep.csv", fast=fast, slow=slow)
    for (pe, dly), result in sorted(fast.items()):
        print(f"model eye {result['eye_pct']:.2f}% at 300 Mb/s, PE {pe}, DLY {dly}")
    for main_code, result in sorted(slow.items()):
        print(f"model eye {result['eye_pct']:.2f}% at 50 Mb/s, main {main_code}, "
              f"opening {1e3 * result['step'] * result['eye_pct'] / 100:.1f} mV")

    # keep the window about half a bit, as the pulse generator is specified, where a code gives that
    half_bit = sweep.half_bit_codes(parameters)
    print(f"DLY codes within 10% of half a bit: {', '.join(map(str, half_bit)) or 'none, so every code'}")
    pe_code, dly_code = sweep.pick_fast(fast, half_bit)
    picked = fast[(pe_code, dly_code)]
    main_code_50 = sweep.pick_slow(slow, picked["eye_pct"] / 100 * picked["step"])

    # run the transistors at the picked codes
    print(f"running the transistor link at PE {pe_code} and DLY {dly_code}", flush=True)
    result, figures, levels = bench.transistor_link(
        corner, "link", LINK_DECK, f".param pe_code={pe_code} dly_code={dly_code}",
        bench.LINK_BIT_S, bench.LINK_FIRST_BIT_S, bench.LINK_PREAMBLE, bench.LINK_DATA_START_S)

    bench.print_link(result, figures, levels)
    print(f"pe_code = {pe_code}")
    print(f"dly_code = {dly_code}")
    print(f"main_code_50 = {main_code_50}")
    print(f"model_eye_pct = {picked['eye_pct']:.3f}")
    print(f"model_error_pp = {abs(result['eye_pct'] - picked['eye_pct']):.3f}")
    print(f"model_eye_50_pct = {slow[main_code_50]['eye_pct']:.3f}")
    print(f"model_zero_ma = {1e3 * parameters['i_zero']:.4f}")
    print(f"model_rise_ps = {1e12 * parameters['rise_20_80']:.1f}")
    print(f"model_fall_ps = {1e12 * parameters['fall_80_20']:.1f}")
    print(f"model_path_tau_ps = {1e12 * parameters['path_tau']:.1f}")
    print(f"model_path_threshold = {parameters['path_threshold']:.4f}")
    print(f"model_c_out_pf = {1e12 * parameters['c_out']:.3f}")
    print(f"model_window_ns = {1e9 * parameters[f'window_{dly_code}']:.4f}")
    return 0


if __name__ == "__main__":
    bench.main(main)
