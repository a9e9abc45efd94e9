"""Argument types shared by the command lines of the motlane modules."""

import argparse


def operand(text):
    # argparse passes "-" and negative numbers through as operands, which here would become file names
    if text.startswith("-"):
        raise argparse.ArgumentTypeError(f"unrecognized option {text}")
    return text
