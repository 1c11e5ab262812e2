# Parameter sets

import dataclasses

REQUIRED = object()


@dataclasses.dataclass(frozen=True)
class Field:
    kind: type
    default: object = REQUIRED
    choices: tuple = ()


def parse(primitive, given, fields):
    """Check a parameter set against its fields; unknown, missing, mistyped or unlisted values raise ValueError."""
    if not isinstance(given, dict):
        raise ValueError(f"{primitive}: the parameters must be a table, not {type(given).__name__}")
    unknown = sorted(set(given) - set(fields))
    if unknown:
        raise ValueError(f"{primitive}: unknown parameter {unknown[0]!r}; known are {', '.join(fields)}")
    values = {}
    for name, field in fields.items():
        if name not in given:
            if field.default is REQUIRED:
                raise ValueError(f"{primitive}: parameter {name!r} is missing")
            values[name] = field.default
            continue
        value = given[name]
        if field.kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, field.kind) or isinstance(value, bool) != (field.kind is bool):
            raise ValueError(f"{primitive}: {name} = {value!r} is not a {field.kind.__name__}")
        if field.choices and value not in field.choices:
            raise ValueError(f"{primitive}: {name} = {value!r} is not one of {', '.join(map(str, field.choices))}")
        values[name] = value
    return values


def tag(value):
    """A length for a cell name: 0.13 becomes 0p13."""
    return f"{value:g}".replace(".", "p").replace("-", "m")
