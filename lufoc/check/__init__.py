"""Layout check"""

from lufoc.check.rules import CheckError, Report, check

__all__ = ["CheckError", "Report", "check"]
