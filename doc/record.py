# ----------------------------------------------------------------------------
# record.py  strict reader of the CSV sweep records
# ----------------------------------------------------------------------------
"""Reads a CSV record of doc/records/.

Lines that begin with '#' name the run that wrote the record, and at least
one must be present. The first other line is the header. Every column asked
for must be in it, and every value of a numeric column must be a finite
number. Any other content raises RecordError.
"""
import csv
import math
from pathlib import Path


class RecordError(Exception):
    pass


class Record:
    def __init__(self, path, comments, columns):
        self.path = path
        self.comments = comments
        self.columns = columns

    @property
    def run(self):
        return " ".join(self.comments)

    def __getitem__(self, name):
        return self.columns[name]

    def __len__(self):
        return len(next(iter(self.columns.values())))


def read_record(path, numbers, words=(), blanks=()):
    """Columns numbers (as floats) and words (as text) of the record at path.

    A numeric column named in blanks may hold an empty cell, read as nan: the
    code records leave a code empty where its response has no such figure."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")

    comments, lines = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            comments.append(line.lstrip("#").strip())
        elif line.strip():
            lines.append((number, next(csv.reader([line]))))
    if not any(comments):
        raise RecordError(f"{path}: no comment line names the run")
    if len(lines) < 2:
        raise RecordError(f"{path}: no data rows")

    header = [name.strip() for name in lines[0][1]]
    if len(set(header)) != len(header):
        raise RecordError(f"{path}: a column is named twice in {header}")
    if missing := [name for name in (*words, *numbers) if name not in header]:
        raise RecordError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")

    columns = {name: [] for name in (*words, *numbers)}
    for number, cells in lines[1:]:
        if len(cells) != len(header):
            raise RecordError(f"{path}: line {number} has {len(cells)} cells against {len(header)} columns")
        row = dict(zip(header, (cell.strip() for cell in cells)))
        for name in words:
            if not row[name]:
                raise RecordError(f"{path}: line {number} has no {name}")
            columns[name].append(row[name])
        for name in numbers:
            if name in blanks and row[name] == "":
                columns[name].append(math.nan)
                continue
            try:
                value = float(row[name])
            except ValueError:
                raise RecordError(f"{path}: line {number}: unparsed {name} {row[name]!r}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: line {number}: {name} is not finite")
            columns[name].append(value)
    return Record(path, comments, columns)
