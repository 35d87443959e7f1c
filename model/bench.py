import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks
import cosim
import population
import spreads
import track
import ugf
from measure import MeasureError

SAMPLES = 12


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(ugf_only=False):
    corner = blocks.Corner()
    header_text = corner.header.read_text()

    # nominal trim, strobe and comparator figures
    nominal = blocks.AC_NOMINAL if ugf_only else spreads.run_sample(corner, header_text, "nominal")

    # block parameters
    params, extra = blocks.extract(corner, nominal)
    params_path = corner.dir / "model_params.inc"
    blocks.write_params(params_path, params, corner.name)
    figure("gm1_ms", params["gm1"] * 1e3)
    figure("gm2_ms", params["gm2"] * 1e3)
    figure("cdg1_pf", params["cdg1"] * 1e12)
    figure("cdg2_pf", params["cdg2"] * 1e12)
    figure("cc_pf", params["cc"] * 1e12)
    figure("ccw_pf", params["ccw"] * 1e12)
    figure("cx_pf", params["cx"] * 1e12)
    figure("cws_pf", params["cws"] * 1e12)
    figure("cwx_pf", params["cwx"] * 1e12)
    figure("cnet_pf", params["cnet"] * 1e12)
    figure("rnet_kohm", params["rnet"] / 1e3)
    figure("cnet16_pf", params["cnet16"] * 1e12)
    figure("rnet16_kohm", params["rnet16"] / 1e3)
    figure("rw_ohm", params["rw"])
    figure("c1_pf", params["c1"] * 1e12)
    figure("cout_pf", params["cout"] * 1e12)
    figure("r1_kohm", params["r1"] / 1e3)
    figure("r2_kohm", params["r2"] / 1e3)
    figure("a0_db", extra["a0_db"])
    figure("fcm_mhz", params["fcm"] / 1e6)
    figure("vn_nv", params["vn"] * 1e9)
    figure("fcorner_khz", params["fcorner"] / 1e3)
    figure("rf_kohm", params["rf"] / 1e3)
    figure("rf16_kohm", params["rf16"] / 1e3)
    figure("ron_ohm", params["ron"])
    if ugf_only:
        compare_ugf(corner, params_path)
        return
    figure("lsb_uv", params["lsb"] * 1e6)

    # mismatch samples with fixed seeds
    def run_sample(seed):
        return spreads.run_sample(corner, spreads.mismatch_header(header_text, seed), f"sample_{seed}")

    with ThreadPoolExecutor(population.WORKERS) as pool:
        samples = list(pool.map(run_sample, range(1, SAMPLES + 1)))
    values = spreads.spreads(samples)
    values["comp_noise_v"] = blocks.comparator_noise(corner)
    spreads.write_spreads(corner.dir / "spreads.json", values)
    figure("vos_pre_sigma_uv", values["vos_pre_sigma_v"] * 1e6)
    figure("lsb_sigma_uv", values["lsb_sigma_v"] * 1e6)
    figure("comp_vos_sigma_mv", values["comp_vos_sigma_v"] * 1e3)
    figure("comp_noise_uv", values["comp_noise_v"] * 1e6)
    figure("strobe_gain", values["strobe_gain"])

    compare_ugf(corner, params_path)

    # post-calibration offset over the model population, with the logic in d_cosim
    population.main(corner.dir)

    # the offset tracker over the population: a step, a quiet input and a full-scale tone
    track.records(corner, cosim.read_params(params_path), population.read_spreads(corner.dir / "spreads.json"))
    times = os.times()
    print(f"cpu time {times.user + times.system + times.children_user + times.children_system:.0f} s",
          file=sys.stderr)


def compare_ugf(corner, params_path):
    # one ugf_err_pct for each gain, so that the row judges both
    for g16, tag in ugf.GAINS:
        f_model, f_transistors, error = ugf.compare(corner, params_path, g16)
        figure(f"ugf_model_{tag}_mhz", f_model / 1e6)
        figure(f"ugf_transistors_{tag}_mhz", f_transistors / 1e6)
        figure("ugf_err_pct", error)


if __name__ == "__main__":
    try:
        main(ugf_only="--ugf" in sys.argv[1:])
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
