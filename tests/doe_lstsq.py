# ------------------------------------------------------------------------------
# doe_lstsq.py : numpy least squares of a run table for the fit tests
# ------------------------------------------------------------------------------

import csv
import sys

import numpy


def read_table(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    return rows[0], rows[1:]


def term_column(term, header, rows):
    column = numpy.ones(len(rows))
    if term == "1":
        return column
    if term.endswith("^2"):
        parts = [term[:-2], term[:-2]]
    else:
        parts = term.split("*")
    for part in parts:
        index = header.index("coded_" + part)
        column = column * numpy.array([float(row[index]) for row in rows])
    return column


def main():
    path, response, transform = sys.argv[1:4]
    terms = sys.argv[4:]
    header, rows = read_table(path)
    values = numpy.array([float(row[header.index(response)]) for row in rows])
    if transform == "log":
        values = numpy.log(values)
    matrix = numpy.column_stack([term_column(term, header, rows) for term in terms])
    coefficients = numpy.linalg.lstsq(matrix, values, rcond=None)[0]
    residuals = values - matrix @ coefficients
    hat = numpy.diag(matrix @ numpy.linalg.pinv(matrix))
    runs, count = matrix.shape
    total = numpy.sum((values - values.mean()) ** 2)
    squares = numpy.sum(residuals ** 2)
    press = numpy.sum((residuals / (1.0 - hat)) ** 2)
    figures = {
        "r2": 1.0 - squares / total,
        "adjusted_r2": 1.0 - (squares / (runs - count)) / (total / (runs - 1)),
        "q2": 1.0 - press / total,
        "press": press,
        "rms": numpy.sqrt(squares / runs),
        "condition": numpy.linalg.cond(matrix),
    }
    print("coefficients " + " ".join(repr(float(value)) for value in coefficients))
    for name, value in figures.items():
        print(f"{name} {float(value)!r}")


main()
