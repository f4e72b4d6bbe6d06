# ==============================================================================
# cff.py    notch depth against Cff at the trimmed code
# ==============================================================================
# Extra capacitance from vin to n1 is added to the drawn Cff and swept, coarse
# then fine around the deepest point, in AC runs of the whole circuit at the code
# that the trim search finds at 27 C. The bench prints the drawn Cff, the extra
# that gives the deepest notch and that depth.

import hoonel_bench as bench
from hoonel_tester import Sweep, notch_depth_db
from noise_breakdown import subcircuits

# cap_cmim area density of the kit, fF/um2
MIM_DENSITY = 1.5
COARSE_PF = [0.25 * step for step in range(-6, 13)]
FINE_STEP_PF = 0.04


def drawn_cff_pf():
    """Cff from the hoonel_caps netlist that the run simulates: the MIM devices from n1 to vin."""
    cell = subcircuits(bench.environment()["netlist"]).get("hoonel_caps")
    if cell is None:
        raise bench.BenchError("no hoonel_caps in the simulated netlist")
    area = sum(float(params["w"].rstrip("u")) * float(params["l"].rstrip("u"))
               for _, nodes, _, params in cell["items"] if set(nodes[:2]) == {"n1", "vin"})
    if area == 0:
        raise bench.BenchError("hoonel_caps has no capacitor from n1 to vin")
    return MIM_DENSITY * area / 1000


def depths(code, extras, tag):
    """Notch depth at out, 50 Hz setting, for each extra capacitance in pF."""
    files = bench.data_files(f"cff_{tag}", [f"{number:02d}" for number in range(len(extras))])
    control = ["op"]
    for number, extra in enumerate(extras):
        control += [f"alter cextra = {extra:.4f}p", f"ac {bench.AC_SWEEP}", f"wrdata {files[f'{number:02d}']} v(out)"]
    bench.run_from_start(f"cff_{tag}", {"code": code, "sel": 0}, "\n".join(control),
                         elements="Vsig src cm dc 0 ac 1\nCextra vin xdut.n1 0.1p")
    return [notch_depth_db(Sweep.from_wrdata(files[f"{number:02d}"], "v(out)")) for number in range(len(extras))]


def body():
    code = bench.trim_at_27c(sel=0).code
    bench.printed("trim_code", code)
    drawn = drawn_cff_pf()
    bench.printed("cff_drawn_pf", drawn)

    coarse = depths(code, COARSE_PF, "coarse")
    deepest = max(range(len(coarse)), key=coarse.__getitem__)
    if deepest in (0, len(coarse) - 1):
        raise bench.BenchError(f"deepest notch at the end of the coarse sweep ({COARSE_PF[deepest]:+.2f} pF)")
    fine_extras = [COARSE_PF[deepest] + FINE_STEP_PF * step for step in range(-6, 7)]
    fine = depths(code, fine_extras, "fine")
    best = max(range(len(fine)), key=fine.__getitem__)
    for extra, depth in zip(COARSE_PF + fine_extras, coarse + fine):
        print(f"sweep: extra {extra:+.2f} pF, depth {depth:.1f} dB")
    bench.printed("cff_depth_drawn_db", coarse[COARSE_PF.index(0.0)])
    bench.printed("cff_extra_pf", fine_extras[best])
    bench.printed("cff_offset_pf", abs(fine_extras[best]))
    bench.printed("cff_best_pf", drawn + fine_extras[best])
    bench.printed("cff_depth_best_db", fine[best])


bench.main(body)
