from blocks import BENCHES, ROOT, open_loop_circuit, write_deck
from measure import one, run_deck, ugf_error_pct

SWEEP = "ac dec 50 1 1g"


def transistors(corner):
    control = f"""op
{SWEEP}
let adb = db(v(outn) - v(outp))
meas ac ugf_hz when adb=0 fall=1
"""
    deck = write_deck(corner.dir, "ugf_transistors.sp", "zifamp open-loop unity-gain frequency, transistors",
                      open_loop_circuit(corner), control)
    return one(run_deck(deck), "ugf_hz")


def model(corner, params_path):
    """the verilog-a model in the same open-loop set-up, with the network and loads of the transistor deck"""
    body = f"""
.include {params_path}
.include {ROOT / 'model' / 'zifamp_model.spice'}
.param vdd={corner.vdd} vicm={corner.vicm}
.temp {corner.temp}
.include {BENCHES / 'bench_supplies.inc'}
Lbp gpn gpo 1e9
Lbn gnn gno 1e9
Cbp gpo acp 1
Cbn gno acn 1
Eacp acp 0 vd 0 0.5
Eacn acn 0 vd 0 -0.5
Vd vd 0 dc 0 ac 1
Vz z 0 0
Nota vdd 0 gpo gno outp outn vcmref z z z z z z z zifamp_ota_m
Nfb vdd 0 inp inn gpn gnn outp outn z zifamp_fbnet_m
CLp outp 0 1p
CLn outn 0 1p
"""
    control = f"""op
{SWEEP}
let adb = db(v(outn) - v(outp))
meas ac ugf_hz when adb=0 fall=1
"""
    deck = write_deck(corner.dir, "ugf_model.sp", "zifamp open-loop unity-gain frequency, verilog-a model", body,
                      control)
    return one(run_deck(deck), "ugf_hz")


def compare(corner, params_path):
    f_transistors = transistors(corner)
    f_model = model(corner, params_path)
    return f_model, f_transistors, ugf_error_pct(f_model, f_transistors)
