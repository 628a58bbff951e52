from dataclasses import dataclass, field

import numpy as np

DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
TIMING_TABLES = DELAY_TABLES + TRANSITION_TABLES
SIGMA_PREFIX = "ocv_sigma_"


# HEADER STRUCTURE
@dataclass
class Template:
    kind: str                # lu_table_template, power_lut_template
    name: str
    variables: list          # variable_1, variable_2 ...
    indices: list            # index_1, index_2 ... as lists of floats


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str        # positive_unate, negative_unate, non_unate
    timing_type: str         # combinational, rising_edge, clear, setup_rising ...
    when: str = ""           # Liberty boolean, "" when the group has none
    grids: dict = field(default_factory=dict)      # table name -> (index_1, index_2), floats in library units
    templates: dict = field(default_factory=dict)  # table name -> template name
    degrade: float = None    # violation_delay_degrade_pct of a constraint group, where the header gives one


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    related_power_pin: str = ""
    related_ground_pin: str = ""
    clock: bool = False
    max_transition: float = None
    max_capacitance: float = None
    timing: list = field(default_factory=list)
    line: int = 0


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str = ""
    physical_connection: str = ""


@dataclass
class Cell:
    name: str
    area: float
    footprint: str = ""
    pg_pins: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    ff: dict = None          # {"names": (IQ, IQ_N), "clocked_on": ..., "next_state": ..., "clear": ...}
    source: str = ""
    line: int = 0

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]


@dataclass
class Header:
    name: str
    source: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple      # (1.0, "pf")
    thresholds: dict                 # input_threshold_pct_rise ... slew_upper_threshold_pct_fall, in percent
    slew_derate: float               # slew_derate_from_library
    nominal: dict                    # nom_process, nom_temperature, nom_voltage
    operating_conditions: dict       # name -> {voltage, process, temperature, tree_type}
    default_operating_conditions: str
    voltage_map: list                # [(name, volts)]
    templates: list                  # [Template]
    driver_waveforms: list           # raw Liberty text of each normalized_driver_waveform group
    attributes: dict                 # other simple library attributes kept for the written header
    cells: dict                      # name -> Cell


# MEASURED RESULTS
@dataclass
class ArcResult:
    """One timing group of an output pin, filled with our own measurements."""
    pin: str
    group: TimingGroup
    index_1: np.ndarray                              # input transitions, library time unit
    index_2: np.ndarray                              # output loads, library capacitance unit
    tables: dict = field(default_factory=dict)       # cell_rise ... -> array (len(index_1), len(index_2))
    sigma_index_1: np.ndarray = None
    sigma_index_2: np.ndarray = None
    sigma: dict = field(default_factory=dict)        # cell_rise ... -> array on the sigma index
    side_states: dict = field(default_factory=dict)  # table name -> array of the side state written at each point
    members: list = field(default_factory=list)      # segment numbers of the group's side states


@dataclass
class CellResult:
    cell: Cell
    capacitance: dict = field(default_factory=dict)  # pin -> {"rise": c, "fall": c}, library units
    arcs: list = field(default_factory=list)
