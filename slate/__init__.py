"""SLATE: sequential latch arc timing evaluator for IHP SG13G2."""

__version__ = "0.1.0"
