from pathlib import Path

from amquell import ceiling, config as configuration, kit, states
from amquell.layout import Layout, dump, merged_library


def build_plan(cfg, build):
    """The make rules of every cell and corner: each cell's own rules come from its states job."""
    lines = []
    charged = any(cfg.has_charge(cell, corner) for corner in cfg.corners for cell in cfg.cells)
    qcrit, rates = Path(build) / "qcrit.csv", Path(build) / "ser.csv"
    if charged:
        lines += [f"QCRIT = {qcrit}", f"SER = {rates}"]
    for corner in cfg.corners:
        for cell in cfg.cells:
            layout = Layout(build, cell, corner)
            lines += [f"CELL_MAKEFILES += {layout.makefile}",
                      f"CELL_LIBS_{layout.flavour}_{corner} += {layout.output('lib')}",
                      f"{layout.makefile}: $(CONFIG) decks/op.sp",
                      f"\t$(SUBMIT) $(AMQUELL) job -- states {cell} {corner}",
                      f"-include {layout.makefile}"]
            if not cfg.has_charge(cell, corner):
                continue
            lines.append(f"CELL_CSVS += {layout.output('qcrit.csv')}")
            lines.append(f"CELL_SERS += {layout.output('ser.csv')}")
            study = ceiling.study_file(build, cell, corner)
            lines += [f"CEILING_FILES += {study}",
                      f"{study}: $(CONFIG) decks/strike.sp",
                      f"\t$(SUBMIT) $(AMQUELL) job -- ceiling {cell} {corner}"]
        for flavour in sorted({configuration.split_name(c)[1] for c in cfg.cells}):
            merged = merged_library(build, flavour, corner)
            lines += [f"LIBS += {merged}",
                      f"{merged}: $(CELL_LIBS_{flavour}_{corner})",
                      f"\t$(AMQUELL) job -- merge-lib {merged} $^"]

    # after every CELL_CSVS and CELL_SERS line, because make expands a prerequisite list where it reads it
    if charged:
        lines += [f"{qcrit}: $(CELL_CSVS)", f"\t$(AMQUELL) job -- merge-csv {qcrit} $^",
                  f"{rates}: $(CELL_SERS)", f"\t$(AMQUELL) job -- merge-ser {rates} $^"]
    return "\n".join(lines)


def sweep_entries(cfg, cell, found, charge):
    sweeps = []
    for strike in found.strikes if charge else []:
        vector = found.vectors.index(strike.state)
        for output in cell.outputs:
            entry = {"state": strike.state, "net": strike.net, "strike": strike.kind, "device": strike.device,
                     "node": strike.node, "area_um2": strike.area_um2, "output": output,
                     "output_level": found.levels[vector][output],
                     "status": "searched" if output in strike.outputs else "no_path"}
            for spec in cfg.pulses:
                sweeps.append(dict(entry, pulse=spec.name))
    return sweeps


def cell_plan(cfg, build, cell_name, corner_name):
    """The cell's states, strikes and arcs, and the make rules of its sweeps, playback passes, arcs and pins."""
    layout = Layout(build, cell_name, corner_name)
    corner = cfg.corner(corner_name)
    cell = kit.load_cell(cfg, cell_name)
    models = kit.model_path(cfg, corner)
    found = states.analyse(cell, corner, models, layout.runs / "op", kit.osdi_path(cfg),
                           kit.fin_pitch_um(models), states.DIFFUSION_UM)
    charge = cfg.has_charge(cell_name, corner_name)
    sweeps = sweep_entries(cfg, cell, found, charge)
    arcs = [{"input": a.input, "output": a.output, "sense": a.sense, "side": a.side, "when": a.when,
             "sdf_cond": a.sdf_cond} for a in found.arcs]
    data = {"cell": cell_name, "inputs": cell.inputs, "outputs": cell.outputs, "functions": found.functions,
            "vectors": found.vectors, "voltages": found.voltages, "levels": found.levels,
            "cones": {k: sorted(v) for k, v in found.cones.items()}, "arcs": arcs, "charge": charge, "sweeps": sweeps}
    dump(layout.path("states.json"), data)

    searched = [n for n, s in enumerate(sweeps) if s["status"] == "searched"]
    last = cfg.playback.passes
    parts = [layout.playback(n, last) for n in searched]
    parts += [layout.path(f"arc_{n}.json") for n in range(len(arcs))] + [layout.path("pins.json")]
    rules = []
    for n in searched:
        rules += [f"{layout.path(f'sweep_{n}.json')}: {layout.makefile} decks/strike.sp",
                  f"\t$(SUBMIT) $(AMQUELL) job -- sweep {cell_name} {corner_name} {n}"]

    # playback and refinement: pass p plays back every row on grid p, and grid p + 1 answers its misses
    for passed in range(last + 1 if charge else 0):
        for n in searched:
            before = (layout.path(f"sweep_{n}.json") if passed == 0
                      else f"{layout.playback(n, passed - 1)} {layout.grid(passed)}")
            rules += [f"{layout.playback(n, passed)}: {before} decks/strike.sp",
                      f"\t$(SUBMIT) $(AMQUELL) job -- playback {cell_name} {corner_name} {n} {passed}"]
        if passed:
            rules += [f"{layout.grid(passed)}: {' '.join(str(layout.playback(n, passed - 1)) for n in searched)}",
                      f"\t$(AMQUELL) job -- grid {cell_name} {corner_name} {passed}"]
    given = f" {cfg.timing_index}" if cfg.timing_index else ""
    if cfg.timing.edge == "recorded":
        given += f" {cfg.edges_path(corner_name)}"
    for n in range(len(arcs)):
        rules += [f"ARC_FILES += {layout.path(f'arc_{n}.json')}",
                  f"{layout.path(f'arc_{n}.json')}: {layout.makefile} decks/arc.sp{given}",
                  f"\t$(SUBMIT) $(AMQUELL) job -- arc {cell_name} {corner_name} {n}"]
    rules += [f"{layout.path('pins.json')}: {layout.makefile} decks/cap.sp",
              f"\t$(SUBMIT) $(AMQUELL) job -- pins {cell_name} {corner_name}"]
    suffixes = ("json", "lib", "qcrit.csv", "playback.csv", "ser.csv") if charge else ("json", "lib")

    # the datasheet's supply sweep of each output's least node, from the last playback pass
    if cfg.has_supply(cell_name, corner_name):
        record = layout.path("supply.json")
        rules += [f"{record}: {' '.join(str(layout.playback(n, last)) for n in searched)} decks/strike.sp",
                  f"\t$(SUBMIT) $(AMQUELL) job -- supply {cell_name} {corner_name}"]
        parts.append(record)
        suffixes += ("supply.csv",)
    outputs = [layout.output(suffix) for suffix in suffixes]
    rules += [f"{' '.join(map(str, outputs))} &: {' '.join(map(str, parts))}",
              f"\t$(AMQUELL) job -- cell {cell_name} {corner_name}"]

    # whole or not at all, because the job recorder of another cell may count its recipes at any time
    temporary = layout.makefile.with_suffix(".mk.partial")
    temporary.write_text("\n".join(rules) + "\n")
    temporary.replace(layout.makefile)
