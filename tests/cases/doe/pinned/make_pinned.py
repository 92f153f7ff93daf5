# ------------------------------------------------------------------------------
# make_pinned.py : generator words and a hypercube, computed apart
# ------------------------------------------------------------------------------
# A second implementation of the doe package's generator (Knuth's MMIX
# constants) and maximin Latin hypercube in Python integers, which writes the
# committed values that tests/doe_plans.test compares the package with. Rerun
# python3 tests/cases/doe/pinned/make_pinned.py instead of editing its output.

import os

MASK       = (1 << 64) - 1
MULTIPLIER = 6364136223846793005
INCREMENT  = 1442695040888963407
HERE       = os.path.dirname(os.path.abspath(__file__))


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

class Generator:
    def __init__(self, seed):
        self.state = (seed ^ 0x5DEECE66D) & MASK
        self.word()

    def word(self):
        self.state = (MULTIPLIER * self.state + INCREMENT) & MASK
        return self.state >> 32

    def below(self, count):
        return (self.word() * count) >> 32

    def permutation(self, count):
        items = list(range(count))
        for index in range(count - 1, 0, -1):
            other = self.below(index + 1)
            items[index], items[other] = items[other], items[index]
        return items


# ------------------------------------------------------------------------------
# Hypercube
# ------------------------------------------------------------------------------

def candidate(generator, factors, runs):
    columns = [[(2.0 * stratum + 1.0) / runs - 1.0 for stratum in generator.permutation(runs)]
               for _ in range(factors)]
    return [[column[run] for column in columns] for run in range(runs)]


def least_distance(rows):
    return min(sum((a - b) ** 2 for a, b in zip(rows[i], rows[j]))
               for i in range(len(rows)) for j in range(i + 1, len(rows)))


def hypercubes(factors, runs, seed, candidates):
    generator = Generator(seed)
    return [candidate(generator, factors, runs) for _ in range(candidates)]


def pick(drawn):
    best, distance = 0, -1.0
    for index, rows in enumerate(drawn):
        least = least_distance(rows)
        if least > distance:
            best, distance = index, least
    return drawn[best]


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

FACTORS, RUNS, SEED, CANDIDATES = 3, 6, 10, 4

generator = Generator(1)
with open(os.path.join(HERE, "generator_seed1.txt"), "w") as out:
    out.write("# written by make_pinned.py: the first eight words under seed 1\n")
    for _ in range(8):
        out.write("%d\n" % generator.word())

# The plan of CANDIDATES + 1 candidates differs, so a count off by one shows.
drawn = hypercubes(FACTORS, RUNS, SEED, CANDIDATES + 1)
assert pick(drawn[:CANDIDATES]) != pick(drawn)
with open(os.path.join(HERE, "hypercube.txt"), "w") as out:
    out.write("# written by make_pinned.py: latin_hypercube %d %d %d %d, a point a line\n"
              % (FACTORS, RUNS, SEED, CANDIDATES))
    for row in pick(drawn[:CANDIDATES]):
        out.write(" ".join("%.12g" % value for value in row) + "\n")
