import math
from dataclasses import dataclass
from pathlib import Path


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    predicted: float
    simulated: float
    tolerance: float
    # "db": the difference in dB must stay within the tolerance; "ratio": the ratio within 1 +- tolerance
    kind: str = "ratio"
    paper: str = ""

    @property
    def error(self):
        if self.kind == "db":
            return self.predicted - self.simulated
        return self.predicted / self.simulated

    @property
    def ok(self):
        values = (self.predicted, self.simulated)
        if not all(isinstance(value, float) and math.isfinite(value) for value in values):
            return False
        if self.kind == "db":
            return abs(self.error) <= self.tolerance
        if self.simulated <= 0 or self.predicted <= 0:
            return False
        return abs(self.error - 1) <= self.tolerance

    def limit(self):
        return f"{self.tolerance:g} dB" if self.kind == "db" else f"{100 * self.tolerance:g} %"

    def deviation(self):
        if math.isnan(self.predicted):
            return "not predicted"
        if not all(math.isfinite(value) for value in (self.predicted, self.simulated)):
            return "not a number"
        if self.kind == "db":
            return f"{self.error:+.2f} dB"
        return f"{100 * (self.error - 1):+.1f} %"


def pending_rows(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: pending list not found")
    rows = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows[key] = reason.strip()
    return rows


def table(rows, title):
    paper = any(row.paper for row in rows)
    lines = [f"{title}", "",
             "| Figure | Prediction | ngspice | Deviation | Limit | Verdict |" +
             (" Paper, 0.5 um (comparison only) |" if paper else ""),
             "|---|---|---|---|---|---|" + ("---|" if paper else "")]
    for row in rows:
        verdict = "met" if row.ok else "MISS"
        unit = f" ({row.unit})" if row.unit else ""
        lines.append(f"| {row.name}{unit} | {row.predicted:.4g} | {row.simulated:.4g} | {row.deviation()} | "
                     f"{row.limit()} | {verdict} |" + (f" {row.paper} |" if paper else ""))
    return "\n".join(lines) + "\n"


def verdict(rows, pending, family):
    misses, open_rows = [], []
    for row in rows:
        if row.ok:
            continue
        key = f"{family}:{row.name.partition('@')[0]}"
        if key in pending:
            open_rows.append(f"open {row.name}: {row.deviation()} against {row.limit()} [{pending[key]}]")
        else:
            misses.append(f"MISS {row.name}: {row.deviation()} against {row.limit()}")
    stale = [key for key in pending if key.startswith(f"{family}:") and
             all(row.ok for row in rows if key == f"{family}:{row.name.partition('@')[0]}") and
             any(key == f"{family}:{row.name.partition('@')[0]}" for row in rows)]
    for key in stale:
        misses.append(f"MISS {key} is met and must leave signoff/pending")
    return misses, open_rows

