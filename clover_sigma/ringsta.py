import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .errors import CharacterisationError, InputError
from .project import ROOT

SCRIPT = ROOT / "sta" / "ring.tcl"
PASSES = 8                  # settling passes of the input slews, a count
TOLERANCE_NS = 2e-6         # the slews that get_property gives carry six decimals
_ROW = re.compile(r"^\s*(?:(?P<cap>-?\d+\.\d+)\s+)?(?P<slew>-?\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+(?P<time>-?\d+\.\d+)\s+"
                  r"(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", re.M)
_SLEWS = re.compile(r"^ring-slews: settled (\d) passes (\d+) rise (\S+) fall (\S+)\s*$", re.M)


class StaError(CharacterisationError):
    """OpenSTA failed, warned, or reported a ring that cannot be read."""


@dataclass
class StageEdge:
    """One stage-edge as OpenSTA times it, in library units."""
    stage: int
    input_edge: int          # 0: the ring pin rises
    slew: float              # at the ring pin
    load: float              # on the stage's output net
    delay: float
    transition: float        # at the stage's output


@dataclass
class Timing:
    arrivals: tuple          # (rising start, falling start), library time unit
    edges: dict              # (stage, input edge) -> StageEdge
    passes: int
    text: str

    @property
    def period(self):
        return sum(self.arrivals)


def verilog(stages):
    """The ring opened at node r<N-1>: ring_in drives stage 0, ring_out is the last stage's output, and a copy of
    stage 0 (uload) loads it as stage 0 loads it in the closed ring."""
    count = len(stages)
    lines = ["// clover-sigma: a ring opened at one node, written by clover_sigma/ringsta.py",
             "module ring (ring_in, ring_out);", "  input ring_in;", "  output ring_out;",
             "  wire " + ", ".join(f"n{number}" for number in range(count)) + ";"]
    for number, stage in enumerate(stages + [stages[0]]):
        before = "ring_in" if number == 0 else f"n{number - 1}"
        name = "uload" if number == count else f"u{number}"
        output = "" if number == count else f"n{number}"
        tied = dict(stage.stage.tied)
        pins = []
        for pin in stage.cell.inputs:
            pins.append(f".{pin}({before})" if pin == stage.stage.pin else f".{pin}(1'b{tied[pin]})")
        for pin in stage.cell.outputs:
            pins.append(f".{pin}({output if pin == stage.output else ''})")
        lines.append(f"  {stage.name} {name} ({', '.join(pins)});")
    lines += [f"  assign ring_out = n{count - 1};", "endmodule", ""]
    return "\n".join(lines)


def run(stages, library, folder, pocv=False, script=SCRIPT, input_slews=None):
    """Timing of the opened ring in a sta process of its own, plain or POCV at quantile 1. input_slews, (rise, fall)
    in library units, time a chain with those input slews instead of the ring's own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(library).is_file():
        raise InputError(f"{library}: no Liberty file to time the ring with")
    netlist = folder / "ring.v"
    netlist.write_text(verilog(stages))
    mode = ("pocv" if pocv else "plain") + ("_chain" if input_slews else "")
    passes = f"set ring_passes {PASSES}\n" if input_slews is None else (
        f"set ring_passes 0\nset ring_rise {input_slews[0]:.9g}\nset ring_fall {input_slews[1]:.9g}\n")
    wrapper = folder / f"ring_{mode}.tcl"
    wrapper.write_text(f"set ring_library {{{Path(library).resolve()}}}\nset ring_netlist {{{netlist}}}\n"
                       f"set ring_load_pin {stages[0].stage.pin}\nset ring_pocv {int(pocv)}\n"
                       f"{passes}set ring_tolerance {TOLERANCE_NS}\nsource {{{script}}}\n")
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(wrapper)], capture_output=True, text=True, timeout=300,
                              cwd=folder)
    except FileNotFoundError:
        raise StaError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"{wrapper}: OpenSTA did not finish in 300 s") from None
    text = done.stdout + done.stderr
    (folder / f"ring_{mode}.log").write_text(text)
    if done.returncode:
        raise StaError(f"{wrapper}: OpenSTA exited with {done.returncode}: {text[-600:]}")
    return parse(text, stages, f"{folder / f'ring_{mode}.log'}")


def parse(text, stages, where):
    """Timing from OpenSTA's log of sta/ring.tcl; a warning, an error or a stage-edge that is not there fails."""
    complaints = [line for line in text.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    if complaints:
        raise StaError(f"{where}: OpenSTA complained: {complaints[0].strip()}")
    settled = _SLEWS.search(text)
    if not settled:
        raise StaError(f"{where}: no ring-slews line")
    if settled[1] != "1":
        raise StaError(f"{where}: the input slews did not settle in {settled[2]} passes")
    reports = text.split("Startpoint:")[1:]
    if len(reports) != 2:
        raise StaError(f"{where}: {len(reports)} path reports, not the rising and the falling start")
    arrivals, edges = [], {}
    for start, report in enumerate(reports):
        arrival = _ARRIVAL.search(report)
        if not arrival:
            raise StaError(f"{where}: the {('rising', 'falling')[start]} start has no data arrival time")
        arrivals.append(float(arrival[1]))
        rows = [found for found in map(_ROW.match, report.splitlines()) if found]
        pins = {found["pin"]: found for found in rows}
        for number, stage in enumerate(stages):
            at = f"{where}, {('rising', 'falling')[start]} start, stage {stage.line} ({stage.stage.text})"
            into, out = pins.get(f"u{number}/{stage.stage.pin}"), pins.get(f"u{number}/{stage.output}")
            if into is None or out is None or out["cap"] is None:
                raise StaError(f"{at}: the path does not pass u{number}/{stage.stage.pin} to u{number}/{stage.output}")
            input_edge = 0 if into["edge"] == "^" else 1
            wanted = stage.output_edge(input_edge)
            if (out["edge"] == "^") != (wanted == "rise"):
                raise StaError(f"{at}: OpenSTA's output edge is not the one that the tied pins' arc gives")
            if (number, input_edge) in edges:
                raise StaError(f"{at}: both starts time the same edge of this stage")
            edges[(number, input_edge)] = StageEdge(number, input_edge, float(into["slew"]), float(out["cap"]),
                                                    float(out["delay"]), float(out["slew"]))
    return Timing(tuple(arrivals), edges, int(settled[2]), text)
