"""What one run of the skew study made: its figure names, its runs by source and corner, and the
arithmetic on them that the study and its report share (dovetail.study.skew_study runs the benches,
dovetail.study.skew_report writes the page from the results)."""

from dataclasses import dataclass

from dovetail.study import kpex, pu_kit

CELLS = pu_kit.OUR_CELLS
TYPICAL = "typ_27C"

PATHS = ("t_y_rise", "t_y_fall", "t_pu_rise", "t_pu_fall", "t_pd_rise", "t_pd_fall")
SKEWS = ("skew_rise_ps", "skew_fall_ps")
CROWBARS = ("crowbar_rise_pc", "crowbar_fall_pc")
OURS_FIGURES = PATHS + SKEWS + CROWBARS
KIT_FIGURES = ("t_pu_rise", "t_pu_fall", "t_pd_rise", "t_pd_fall") + SKEWS + CROWBARS
SOURCES = {"magic": "ours, Magic", "kpex": "ours, KLayout-PEX", "kit": "kit pre-driver",
           "gates": "kit delay gates"}


class StudyError(RuntimeError):
    pass


@dataclass
class Results:
    """Every figure of one study run, by source and corner."""
    runs: dict                 # source -> corner -> figures
    tuning: dict               # chain -> figures at typ_27C
    chain: tuple
    levelup: dict              # label -> levelup_kit.Figures
    caps: list
    extractions: list


def tuning_error(figures, target):
    """The greater miss of either edge's skew against the target's."""
    return max(abs(figures[name] - target[name]) for name in SKEWS)


def delay_ratios(first, second):
    """corner -> path -> KLayout-PEX delay over Magic's; each argument is (source, corner -> figures)."""
    runs = dict((first, second))
    if set(runs) != {"kpex", "magic"}:
        raise StudyError("the delay ratios need runs on both extractions")
    kpex_runs, magic_runs = runs["kpex"], runs["magic"]
    if set(kpex_runs) != set(magic_runs):
        raise StudyError("the two extractions were run at different corners")
    return {corner: {path: kpex_runs[corner][path] / magic_runs[corner][path] for path in PATHS}
            for corner in magic_runs}


def signal_nets(cell, schematic_text):
    """The schematic's nets of a cell other than its supplies, ports first."""
    ports, body = kpex.subckt(schematic_text, cell)
    nets = [port for port in ports if port not in ("VDD", "VDDIO", "VSS")]
    for line in body:
        for net in line.split()[1:5]:
            if net not in nets and net not in ("VDD", "VDDIO", "VSS"):
                nets.append(net)
    return nets
