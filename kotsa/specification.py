import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "quench_frontend.toml"


class SpecificationError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float
    vq: float
    vex: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float
    high: float
    unit: str
    corners: tuple
    vex: tuple
    stretch: bool
    statistic: str
    locked: bool

    def margin(self, value):
        """How far value lies inside the limit, as a fraction of the limit; negative is a miss."""
        if value is None or not math.isfinite(value):
            return -math.inf
        margins = []
        if self.high is not None:
            margins.append((self.high - value) / abs(self.high))
        if self.low is not None:
            margins.append((value - self.low) / abs(self.low))
        return min(margins)

    @property
    def limit(self):
        return self.high if self.high is not None else self.low

    def describe(self):
        return f"at most {self.high:g} {self.unit}" if self.high is not None else f"at least {self.low:g} {self.unit}"


@dataclass(frozen=True)
class Specification:
    corners: dict
    rows: dict


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise SpecificationError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: not readable as TOML: {error}") from error


def load(path=CONFIGURATION):
    """The configuration and its include: the locked corners and every row with its limit."""
    path = Path(path)
    data = _read(path)
    merged = {"corner": [], "spec": []}
    include = data.get("include")
    locked = set()
    if include:
        included = _read(ROOT / include if not Path(include).is_absolute() else include)
        for key in merged:
            merged[key] += included.get(key, [])
        locked = {entry.get("name") for entry in included.get("spec", [])}
    for key in merged:
        merged[key] += data.get(key, [])
    corners = {}
    for entry in merged["corner"]:
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                            float(entry["params"]["vq"]), float(entry["params"]["vex"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecificationError(f"{path}: a corner lacks name, process, temp, vdd, params.vq or params.vex: "
                                     f"{error}") from error
    if not corners:
        raise SpecificationError(f"{path}: no corners")
    rows = {}
    for entry in merged["spec"]:
        try:
            name, figure = entry["name"], entry["figure"]
        except KeyError as error:
            raise SpecificationError(f"{path}: a row lacks {error}") from error
        low, high = entry.get("min"), entry.get("max")
        if low is None and high is None:
            raise SpecificationError(f"{path}: row {name} has no limit")
        at = entry.get("at", {})
        vex = tuple(float(v) for v in at.get("vex", ())) if isinstance(at, dict) else ()
        rows[name] = Row(name, figure, low, high, entry.get("unit", ""), tuple(entry.get("corners", corners)),
                         vex, bool(entry.get("stretch", False)), entry.get("statistic", ""), name in locked)
    return Specification(corners, rows)
