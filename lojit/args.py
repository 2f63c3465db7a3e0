import argparse


class ArgumentParser(argparse.ArgumentParser):
    """Argument errors as one line on stderr with status 2; --help still goes to stdout."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def job_count(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"needs a whole number of 1 or more, not {text!r}")
    return value


def parse_or_status(parser, argv):
    """Parsed arguments, or the exit status when argparse stops (--help, an argument error)."""
    try:
        return parser.parse_args(argv), None
    except SystemExit as stop:
        return None, stop.code if isinstance(stop.code, int) else 2
