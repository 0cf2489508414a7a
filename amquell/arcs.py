import time
from pathlib import Path

from amquell import AmquellError, edge, index, kit, states, timing
from amquell.layout import Layout, dump, fetch, planned, run_id


def driven_by(waves):
    return {direction: wave.liberty() for direction, wave in waves.items()}


def arc(cfg, build, cell_name, corner_name, number):
    started = time.monotonic()
    layout, corner, entry, cell = planned(cfg, build, cell_name, corner_name, "arcs", number)
    found = states.Arc(entry["input"], entry["output"], entry["sense"], entry["side"])
    shipped = kit.shipped_index(cfg, cell_name, corner_name)
    try:
        kit_tables = shipped[entry["output"]][entry["input"]]
    except KeyError:
        raise AmquellError(f"{cell_name}: the shipped library has no arc {entry['input']} to {entry['output']}") from None
    index_1, index_2 = kit_tables["cell_rise"]
    folder, thresholds = layout.runs / f"arc_{number}", kit.shipped_header(cfg, cell_name, corner_name)
    waves = edge.waveforms(cfg, cell_name, corner)
    if cfg.timing_index:
        given_1, given_2, refined_by = index.arc_index(cfg.timing_index, cell_name, corner_name, entry, index_1, index_2)
        tables, record = timing.given_grid(cell, found, corner, cfg, folder, given_1, given_2, index_1, index_2,
                                           thresholds, waves)
        record["given"] = {"file": str(cfg.timing_index), "run": refined_by}
    else:
        tables, record = timing.refine_grid(cell, found, corner, cfg, folder, index_1, index_2, thresholds, cfg.timing,
                                            waves)
    dump(layout.path(f"arc_{number}.json"),
         dict(entry, **tables, kit_index_1=list(index_1), kit_index_2=list(index_2), refinement=record,
              edge=driven_by(waves), run=run_id(cfg), seconds=round(time.monotonic() - started, 1)))


def measure_pin(cfg, cell, corner, arcs, pin, folder):
    """Input capacitance with the side inputs of the pin's first arc, the output loaded at the middle of its index."""
    shipped = kit.shipped_index(cfg, cell.cell, corner.name)
    first = next((a for a in arcs if a["input"] == pin), None)
    side = first["side"] if first else {other: 0 for other in cell.inputs if other != pin}
    output = first["output"] if first else cell.outputs[0]
    loads = shipped[output][pin]["cell_rise"][1] if first else next(iter(shipped[output].values()))["cell_rise"][1]
    load = loads[len(loads) // 2]
    return dict(timing.pin_capacitance(cell, pin, corner, cfg, folder, load, side), load_ff=load, side=side)


def pins(cfg, build, cell_name, corner_name):
    layout = Layout(build, cell_name, corner_name)
    corner = cfg.corner(corner_name)
    plan = fetch(layout.path("states.json"))
    cell = kit.load_cell(cfg, cell_name)
    found = {pin: measure_pin(cfg, cell, corner, plan["arcs"], pin, layout.runs / f"pin_{pin}") for pin in cell.inputs}
    dump(layout.path("pins.json"), {"pins": found, "run": run_id(cfg)})


def edges(cfg, build, corner_names):
    driver, identifier = kit.load_cell(cfg, edge.PREDRIVER), run_id(cfg)
    for name in corner_names or list(cfg.corners):
        corner = cfg.corner(name)
        thresholds = kit.shipped_header(cfg, edge.PREDRIVER, name)
        found = edge.record(driver, corner, cfg, Path(build) / "runs" / "edges" / name, thresholds)
        edge.write(cfg.edges_path(name), found, corner, identifier, thresholds)
        print(f"{cfg.edges_path(name)}: 10 to 90 % rise {found.ten_ninety('rise', thresholds):.4g} ps, "
              f"fall {found.ten_ninety('fall', thresholds):.4g} ps")
