import math
from dataclasses import asdict, dataclass, replace
from pathlib import Path

COLUMNS = (
    "name", "w1_um", "w2_um", "s_um", "t_um", "h_um",
    "eps_ox", "eps_above", "eps_si", "sigma_si_s_per_m",
)


@dataclass(frozen=True)
class Geometry:
    name: str
    w1_um: float
    w2_um: float
    s_um: float
    t_um: float
    h_um: float
    eps_ox: float
    eps_above: float
    eps_si: float = 11.8
    sigma_si_s_per_m: float = 0.0

    def __post_init__(self):
        problems = self.problems()
        if problems:
            raise ValueError(f"geometry {self.name}: " + "; ".join(problems))

    def problems(self):
        found = []
        if not isinstance(self.name, str) or not self.name or any(c.isspace() for c in self.name):
            found.append(f"name {self.name!r} must be one word")
        for column in COLUMNS[1:]:
            value = getattr(self, column)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                found.append(f"{column} = {value!r} is not a finite number")
        if found:
            return found

        for column in ("w1_um", "w2_um", "h_um", "eps_ox", "eps_above", "eps_si"):
            if getattr(self, column) <= 0:
                found.append(f"{column} = {getattr(self, column):g} must be positive")
        if self.s_um <= 0:
            found.append(f"s_um = {self.s_um:g} leaves no gap, the conductors would overlap")
        if self.t_um == 0:
            found.append("t_um = 0: zero-thickness strips are not supported, give the strips a thickness")
        elif self.t_um < 0:
            found.append(f"t_um = {self.t_um:g} must be positive")
        if self.sigma_si_s_per_m < 0:
            found.append(f"sigma_si_s_per_m = {self.sigma_si_s_per_m:g} must not be negative")
        return found

    @property
    def pitch_um(self):
        return self.s_um + (self.w1_um + self.w2_um) / 2

    def mirrored(self):
        return replace(self, name=f"{self.name}_mirrored", w1_um=self.w2_um, w2_um=self.w1_um)

    def as_dict(self):
        return asdict(self)


def read_geometries(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror}") from None

    header = None
    first_line = {}
    geometries = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"

        if header is None:
            missing = [c for c in COLUMNS if c not in words]
            unknown = [w for w in words if w not in COLUMNS]
            if missing:
                raise ValueError(f"{where}: header lacks column {', '.join(missing)}")
            if unknown:
                raise ValueError(f"{where}: header has unknown column {', '.join(unknown)}")
            if len(set(words)) != len(words):
                raise ValueError(f"{where}: header repeats a column")
            header = words
            continue

        if len(words) != len(header):
            raise ValueError(f"{where}: {len(words)} fields, the header has {len(header)}")
        row = dict(zip(header, words))
        values = {}
        for column in COLUMNS[1:]:
            try:
                values[column] = float(row[column])
            except ValueError:
                raise ValueError(f"{where}: {column} = {row[column]!r} is not a number") from None

        name = row["name"]
        if name in first_line:
            raise ValueError(f"{where}: duplicate name {name}, first given on line {first_line[name]}")
        try:
            geometries.append(Geometry(name=name, **values))
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        first_line[name] = number

    if header is None:
        raise ValueError(f"{path}: no header line")
    if not geometries:
        raise ValueError(f"{path}: no geometry rows")
    return geometries
