"""Bench post functions."""

from __future__ import annotations

from typing import Callable


class PostError(Exception):
    """A post function's files that give no valid figure."""


def post_function(*reads: str) -> Callable:
    """Mark a function of a run's folder as a post function that reads these files of it."""
    def mark(function: Callable) -> Callable:
        function.reads = reads
        return function
    return mark
