"""Per-cycle error records for the lock and start-up tests."""


def write_errors(path, errors):
    lines = ["cycle error_ps"] + [f"{cycle} {error}" for cycle, error in enumerate(errors, start=1)]
    path.write_text("\n".join(lines) + "\n")


def decay(cycles, start_ps, ratio):
    return [start_ps * ratio ** cycle for cycle in range(cycles)]
