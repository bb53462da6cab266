# Values read by bobtau/quantities.py. accepted: text, the option's unit, the value it must give.
# refused: text, unit, the least value allowed (positive, nonnegative or none) and a piece of the
# one line expected.
accepted:
  - {text: "20MHz", unit: Hz, value: 2.0e+7}
  - {text: "2m", unit: S, value: 2.0e-3}
  - {text: "2mS", unit: S, value: 2.0e-3}
  - {text: "25u", unit: S, value: 2.5e-5}
  - {text: "25µ", unit: S, value: 2.5e-5}
  - {text: "40f", unit: F, value: 4.0e-14}
  - {text: "40 fF", unit: F, value: 4.0e-14}
  - {text: "1meg", unit: Ohm, value: 1.0e+6}
  - {text: "1MEG", unit: Ohm, value: 1.0e+6}
  - {text: "1megHz", unit: Hz, value: 1.0e+6}
  - {text: "25k", unit: Ohm, value: 2.5e+4}
  - {text: "25kOhm", unit: Ohm, value: 2.5e+4}
  - {text: "25kΩ", unit: Ohm, value: 2.5e+4}
  - {text: "1G", unit: Hz, value: 1.0e+9}
  - {text: "3.3n", unit: F, value: 3.3e-9}
  - {text: "0.5p", unit: F, value: 5.0e-13}
  - {text: "1e-3", unit: S, value: 1.0e-3}
  - {text: "2.5e3k", unit: Ohm, value: 2.5e+6}
  - {text: "1e-320", unit: F, value: 1.0e-320}
refused:
  - {text: "20MV", unit: Hz, least: positive, says: "must be Hz"}
  - {text: "20mhz", unit: Hz, least: positive, says: "must be Hz"}
  - {text: "2mA", unit: S, least: positive, says: "must be S"}
  - {text: "abc", unit: S, least: positive, says: "can't read 'abc'"}
  - {text: "-1k", unit: Ohm, least: positive, says: "must be greater than zero"}
  - {text: "0", unit: Ohm, least: positive, says: "must be greater than zero"}
  - {text: "-1f", unit: F, least: nonnegative, says: "must not be negative"}
  - {text: "nan", unit: F, least: none, says: "can't read 'nan'"}
  - {text: "inf", unit: F, least: none, says: "can't read 'inf'"}
  - {text: "1e400", unit: F, least: none, says: "out of floating-point range"}
  - {text: "1e308k", unit: F, least: none, says: "not a finite value"}
  - {text: "", unit: F, least: none, says: "no value given"}
  - {text: "  ", unit: F, least: none, says: "no value given"}
  - {text: "0x10", unit: F, least: none, says: "can't read '0x10'"}
  - {text: "2_000", unit: F, least: none, says: "can't read '2_000'"}
  - {text: "1.5.3", unit: F, least: none, says: "can't read '1.5.3'"}
  - {text: "1K", unit: Ohm, least: none, says: "must be Ohm (SI prefixes are case-sensitive)"}
  - {text: "1e-400", unit: F, least: nonnegative, says: "out of floating-point range"}
  - {text: "1e-330", unit: F, least: nonnegative, says: "too small to be told from zero"}
  - {text: "1e999999999", unit: F, least: none, says: "out of floating-point range"}
  - {text: "5T", unit: Hz, least: none, says: "must be Hz"}
  - {text: "2 m m", unit: S, least: none, says: "must be S"}
