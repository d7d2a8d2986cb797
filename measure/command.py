"""Shared frame of the measurement command lines that benches run as post steps."""

import argparse
import sys

from measure.rawfile import RawFileError
from measure.settling import SettlingError


class ArgumentError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ArgumentError(message)


def run(name, parse, measure, report, argv=None):
    """Parse, measure and report. Any failure prints one line to stderr, no figure, and returns 1."""
    try:
        arguments = parse(sys.argv[1:] if argv is None else argv)
        results = measure(arguments)
    except (ArgumentError, RawFileError, SettlingError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"{name}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0
