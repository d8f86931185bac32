"""Views layer: LEF from layout, the Liberty writer and reader, datasheets. Uses the
layout layer; never the characterization engine (which writes through it)."""
