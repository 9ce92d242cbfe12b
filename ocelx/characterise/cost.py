"""CPU time of each characterisation job, which the job records beside its result."""

import json
import resource
from pathlib import Path

SUFFIX = ".cost"


class CostError(ValueError):
    pass


def spent():
    """CPU seconds of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def record(result_path, job, corner, seconds):
    path = Path(result_path).with_suffix(SUFFIX)
    path.write_text(json.dumps({"job": job, "corner": corner, "cpu": round(seconds, 2)}) + "\n")
    return path


def read(folder):
    """(corner, job, CPU seconds) of every result under folder, each with its record."""
    folder = Path(folder)
    results = sorted(path for path in folder.glob("*/*.json"))
    if not results:
        raise CostError(f"{folder}: no characterisation results")
    rows = []
    for path in results:
        corner, job = path.parent.name, path.stem
        record_path = path.with_suffix(SUFFIX)
        if not record_path.is_file():
            raise CostError(f"{record_path}: no cost record for {corner} {job}")
        try:
            entry = json.loads(record_path.read_text())
            seconds = float(entry["cpu"])
        except (ValueError, KeyError, TypeError):
            raise CostError(f"{record_path}: unreadable cost record") from None
        if entry.get("job") != job or entry.get("corner") != corner:
            raise CostError(f"{record_path}: record of {entry.get('corner')} {entry.get('job')}, not {corner} {job}")
        if not seconds >= 0:
            raise CostError(f"{record_path}: CPU time {seconds} is not a time")
        rows.append((corner, job, seconds))
    return rows


def report(rows):
    """Every job, largest first, then the sum of each corner and of all."""
    width = max(len(job) for _, job, _ in rows)
    lines = [f"{'corner':6}  {'job':{width}}  {'CPU s':>8}"]
    for corner, job, seconds in sorted(rows, key=lambda row: (-row[2], row[0], row[1])):
        lines.append(f"{corner:6}  {job:{width}}  {seconds:8.1f}")
    lines.append("")
    for corner in sorted({corner for corner, _, _ in rows}):
        total = sum(seconds for each, _, seconds in rows if each == corner)
        lines.append(f"{corner:6}  {'sum':{width}}  {total:8.1f}")
    lines.append(f"{'all':6}  {'sum':{width}}  {sum(seconds for _, _, seconds in rows):8.1f}")
    return "\n".join(lines)
