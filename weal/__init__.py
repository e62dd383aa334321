"""WEAL sizes the AC-coupled VCSEL driver from its design equations."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
