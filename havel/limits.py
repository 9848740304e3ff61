# ---------------------------------------------------------------------------
# limits.py  Rows and corners of the signoff configurations, and their limits as text
# ---------------------------------------------------------------------------
"""Read [[spec]] rows and [[corner]] entries from signoff configurations, and
write a row's limit in words, for the generated tables of doc/."""

import tomllib


class LimitsError(Exception):
    """A configuration that cannot be read."""


def entries(paths, key):
    """Every table under key ("spec", "corner") of the files, in file order."""
    found = []
    for path in paths:
        try:
            with open(path, "rb") as stream:
                found += tomllib.load(stream).get(key, [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise LimitsError(f"{path}: {error}") from None
    return found


def by_name(paths, key):
    """The same tables by name; a later file's entry replaces an earlier one."""
    return {entry["name"]: entry for entry in entries(paths, key)}


def limit_text(row, form="{:g}", corners=False):
    """A row's bound in words, with its unit; corners adds the corners it is set at."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None and low == high:
        bound = f"exactly {form.format(low)}{unit}"
    elif low is not None and high is not None:
        bound = f"{form.format(low)} to {form.format(high)}{unit}"
    elif high is not None:
        bound = f"at most {form.format(high)}{unit}"
    else:
        bound = f"at least {form.format(low)}{unit}"
    if corners and row.get("corners"):
        bound += f" ({', '.join(row['corners'])} only)"
    return bound
