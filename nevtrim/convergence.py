"""The tightened simulator settings of a configuration, and the decision bench's case figures."""

import re

CASES = 8


def tightened(config):
    """The configuration with reltol and chgtol of its [spice] options divided by ten.

    chgtol is ngspice's 1e-14 C where the options leave it out. Device bypass is dropped too,
    which can only make the reference stricter.
    """
    found = re.search(r'^options\s*=\s*"([^"]*)"', config, re.M)
    if not found:
        raise ValueError("the configuration has no [spice] options")
    settings = dict(word.split("=", 1) for word in found[1].split())
    if "reltol" not in settings:
        raise ValueError("the [spice] options set no reltol")
    settings["reltol"] = f"{float(settings['reltol']) / 10:g}"
    settings["chgtol"] = f"{float(settings.get('chgtol', '1e-14')) / 10:g}"
    settings.pop("bypass", None)
    line = 'options = "' + " ".join(f"{name}={value}" for name, value in settings.items()) + '"'
    return config[:found.start()] + line + config[found.end():]


FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error", re.M | re.I)


def case_margins(log):
    """case1_mv ... case8_mv as ngspice printed them in a decision run's log.

    A run that ngspice aborted still prints them, from measures that kept their old values, so
    its log is refused.
    """
    failed = FAILED.search(log)
    if failed:
        raise ValueError(f"the run failed: {failed[0]}")
    values = {}
    for name, number in re.findall(r"^case(\d+)_mv\s*=\s*(\S+)", log, re.M):
        values[int(name)] = float(number)
    if sorted(values) != list(range(1, CASES + 1)):
        raise ValueError(f"the log holds cases {sorted(values)}, not 1 to {CASES}")
    return [values[case] for case in range(1, CASES + 1)]
