"""Sizing, netlists and layouts of flipped-voltage-follower buffers on SKY130."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
