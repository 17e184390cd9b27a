from .record import RECORD_COLUMNS, ExtractionError, Record, read_record
from .spectrum import Frame, db

__all__ = ["RECORD_COLUMNS", "ExtractionError", "Frame", "Record", "db", "read_record"]
