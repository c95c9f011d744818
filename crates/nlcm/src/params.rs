//! Typed parameter set of one OTA variant, read from TOML and validated.
//!
//! Units are integers wherever the quantity is drawn or biased: lengths in nm, currents in pA,
//! voltages in mV. Ratios (K, x) are plain numbers. Every check names the field, the value and the
//! limit, so that a user sees at once what to change.

use crate::hand;
use serde::Deserialize;
use std::fmt;

/// Drawing grid of SG13G2 (all shapes and device dimensions snap to it).
pub const GRID_NM: i64 = 5;
/// Shortest channel of sg13_lv_nmos / sg13_lv_pmos (model and PCell minimum).
pub const L_MIN_NM: i64 = 130;
/// Longest channel the PSP model card is qualified for.
pub const L_MAX_NM: i64 = 10_000;
/// Width per finger range the model card is qualified for.
pub const W_FINGER_MIN_NM: i64 = 150;
pub const W_FINGER_MAX_NM: i64 = 10_000;
/// Load classes the users run (pF).
pub const LOAD_CLASSES_PF: [u32; 3] = [10, 47, 160];
/// Tail current 2Ib range (pA): 10 nA .. 100 uA (weak inversion of the input pair and load).
pub const TAIL_MIN_PA: i64 = 10_000;
pub const TAIL_MAX_PA: i64 = 100_000_000;
pub const K_MAX: f64 = 16.0;
/// Cascode ratio range; see `validate` for the reasons.
pub const X_MIN: f64 = 1.0;
pub const X_MAX: f64 = 32.0;
/// VDS3 range (mV) derived from the hand analysis; see `validate`.
pub const VDS3_MIN_MV: i64 = 25;
pub const VDS3_MAX_MV: i64 = 90;
/// Why x stops at 32: VDS3 = Vt ln 33 = 90 mV = 3.5 Vt saturates M3 (1 - e^(-VDS3/Vt) = 0.97), so the
/// triode-edge boost K1eff that the class-AB action relies on is gone, while M3C grows to 32 M3.
const X_MAX_REASON: &str = "x = 32 already means VDS3 = Vt ln 33 = 90 mV = 3.5 Vt, where M3 is saturated \
     (K1eff = K/(1 - e^(-VDS3/Vt)) is within 3 % of K: no class-AB boost left) and M3C is 32 times M3";

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Topology {
    /// The paper's Fig. 2: NL-CM active load with cross-coupled cascodes.
    ClassAb,
    /// The paper's Fig. 1: plain current-mirror OTA, same 2Ib and K (slew-rate reference).
    ClassA,
}

impl Topology {
    pub fn as_str(self) -> &'static str {
        match self {
            Topology::ClassAb => "class_ab",
            Topology::ClassA => "class_a",
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Lengths {
    pub input: i64,
    pub load: i64,
    pub cascode: i64,
    pub output: i64,
    pub out_mirror: i64,
    pub tail: i64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Flavour {
    pub nmos: String,
    pub pmos: String,
}

impl Default for Flavour {
    fn default() -> Self {
        Flavour { nmos: "sg13_lv_nmos".into(), pmos: "sg13_lv_pmos".into() }
    }
}

/// Faults planted on purpose by the test suite. A signed-off variant has all of them off.
#[derive(Debug, Clone, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Faults {
    /// Layout-only faults (the netlists stay correct so that LVS/DRC/PEX must catch them).
    #[serde(default)]
    pub layout: Option<LayoutFault>,
}

impl Faults {
    /// Any fault planted (the variant is a test input, not a product).
    pub fn any(&self) -> bool {
        self.layout.is_some()
    }
}

/// The layout faults the generator still draws (a short, an open, a spacing cut, M1 missized and the
/// guard ring removed are damages on copies of the generated GDS: tests/faults/list.toml).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum LayoutFault {
    /// A large capacitance on node A in the layout only (Metal3 plate over a Metal2 plate on vss).
    CapNodeA,
    /// Two units of the NL-CM array swapped: M3 and M4 off their common centroid (MC.1a must fail).
    CentroidOffset,
    /// The NL-CM row's right-end dummy moved to its left end: centroids kept, the last unit's outer
    /// finger without its neighbour (MC.1b must fail).
    DummyMoved,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Params {
    pub name: String,
    pub topology: Topology,
    #[serde(default = "default_supply")]
    pub supply_mv: i64,
    /// Tail current 2Ib.
    pub tail_current_pa: i64,
    /// Tail device : bias diode size ratio (the bias branch carries 2Ib / bias_ratio).
    pub bias_ratio: i64,
    pub mirror_ratio_k: f64,
    /// Chosen M3/M4 drain-source voltage (sets x through eq. 6). Class-AB needs exactly one of
    /// `vds3_mv` and `cascode_ratio_x`; class-A ignores them (at most one may be given).
    #[serde(default)]
    pub vds3_mv: Option<i64>,
    /// Cascode ratio x = (W/L)3C / (W/L)3, when the user fixes it instead of VDS3.
    #[serde(default)]
    pub cascode_ratio_x: Option<f64>,
    pub load_class_pf: u32,
    pub lengths_nm: Lengths,
    #[serde(default)]
    pub flavour: Flavour,
    #[serde(default)]
    pub faults: Faults,
}

/// Supply when a variant gives none (mV; both topologies).
pub(crate) fn default_supply() -> i64 {
    1200
}

#[derive(Debug, Clone, PartialEq)]
pub struct ParamError {
    pub field: String,
    pub message: String,
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "parameter `{}`: {}", self.field, self.message)
    }
}

impl std::error::Error for ParamError {}

pub(crate) fn err(field: &str, message: String) -> ParamError {
    ParamError { field: field.to_string(), message }
}

// The checks below are shared by the NL-CM (`Params`) and the two-stage (`TsParams`, two_stage.rs):
// the parameters that mean the same thing are refused with the same message.

/// Longest name (bytes) of a variant, a two-stage variant or a tile. The tightest view is the file name:
/// a path component holds 255 bytes (ext4, tmpfs, NFS), and the longest one the flow builds around a
/// name adds [`NAME_WRAP_MAX`] bytes; every other view holds far more (a GDS string record 65 530 bytes,
/// gds21 refuses a longer record; SPICE, CDL, LEF, xschem and Verilog-A identifiers have no fixed limit
/// in ngspice, KLayout, Netgen, Magic, OpenROAD, xschem or OpenVAF). 255 - 43 = 212, rounded down to 200
/// so that a new suffix of up to 12 bytes still fits.
pub const NAME_MAX: usize = 200;
/// What the flow adds around a name in its longest file name: the class-A reference's cell
/// `nlcm_ota_<name>_class_a` with Magic's `_magic.spice` / the probe's `_probe.spice` (29 bytes), inside
/// an atomic writer's temporary `.<file>.XXXXXXXX.tmp` (sizing/nlcm_hand.py, sizing/family.py: 14 more).
/// The others are shorter: `_pex.spice`, `_raw.spice`, `.match.json`, `_filled.gds.tmp.gds`
/// (flow/fill.py), `<name>.suggested.toml` (tools/preview.py), `<name>_class_a_sizing.toml`
/// (sizing/two_stage_hand.py), `nlcm_tile_<name>_rails.spice`, `nlcm_tile_<name>_bank`.
pub const NAME_WRAP_MAX: usize = 43;
/// Longest file name (one path component) of the file systems the flow runs on.
pub const FILE_NAME_MAX: usize = 255;
const _: () = assert!(NAME_MAX + NAME_WRAP_MAX <= FILE_NAME_MAX);

/// The name becomes the SPICE subcircuit, GDS/LEF cell and Verilog-A module `<cell_prefix><name>`, and
/// is written into TOML and file names: it must be an identifier in all of them. A hyphen is not a
/// Verilog-A identifier character, and quotes, backslashes or spaces would need escaping in every
/// format, so only [A-Za-z0-9_] is accepted; at most [`NAME_MAX`] bytes (the file names, see there).
pub(crate) fn check_name(name: &str, cell_prefix: &str) -> Result<(), ParamError> {
    check_identifier("name", name, &format!("it becomes the cell name {cell_prefix}<name>"))
}

/// A name field (a variant's or tile's `name`, a tile's `channel`): [A-Za-z0-9_], 1..=NAME_MAX bytes.
pub fn check_identifier(field: &str, name: &str, what: &str) -> Result<(), ParamError> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        let shown = if name.len() > 60 { format!("{:?}... ({} bytes)", name.chars().take(40).collect::<String>(), name.len()) } else { format!("{name:?}") };
        return Err(err(field, format!("{shown} must be a non-empty identifier of [A-Za-z0-9_] ({what})")));
    }
    if name.len() > NAME_MAX {
        return Err(err(
            field,
            format!(
                "\"{}...\" is {} bytes, above the limit of {NAME_MAX}: it names files, and the longest file name the flow \
                 makes around it (`.nlcm_ota_<name>_class_a_probe.spice.XXXXXXXX.tmp`) adds {NAME_WRAP_MAX} bytes to a \
                 file-name limit of {FILE_NAME_MAX}",
                &name[..24],
                name.len()
            ),
        ));
    }
    Ok(())
}

pub(crate) fn check_supply(supply_mv: i64) -> Result<(), ParamError> {
    if !(900..=1500).contains(&supply_mv) {
        return Err(err("supply_mv", format!("{supply_mv} mV is outside 900..1500 mV (sg13_lv devices, 1.2 V nominal)")));
    }
    Ok(())
}

/// Weak-inversion design: a tail above 100 uA leaves the regime the hand analyses hold in.
pub(crate) fn check_tail(tail_current_pa: i64) -> Result<(), ParamError> {
    if !(TAIL_MIN_PA..=TAIL_MAX_PA).contains(&tail_current_pa) {
        return Err(err("tail_current_pa", format!("{tail_current_pa} pA is outside 10 nA..100 uA ({TAIL_MIN_PA}..{TAIL_MAX_PA} pA)")));
    }
    Ok(())
}

pub(crate) fn check_load_class(load_class_pf: u32) -> Result<(), ParamError> {
    if !LOAD_CLASSES_PF.contains(&load_class_pf) {
        return Err(err("load_class_pf", format!("{load_class_pf} pF is not a load class; use one of {LOAD_CLASSES_PF:?}")));
    }
    Ok(())
}

/// Only the kit's 1.2 V devices are characterised (sizing/characterise.py) and drawn.
pub(crate) fn check_flavour(f: &Flavour) -> Result<(), ParamError> {
    if f.nmos != "sg13_lv_nmos" {
        return Err(err("flavour.nmos", format!("{:?} is not supported; use \"sg13_lv_nmos\"", f.nmos)));
    }
    if f.pmos != "sg13_lv_pmos" {
        return Err(err("flavour.pmos", format!("{:?} is not supported; use \"sg13_lv_pmos\"", f.pmos)));
    }
    Ok(())
}

/// Check one channel length: model range and 5 nm grid.
pub fn check_length(field: &str, l_nm: i64) -> Result<(), ParamError> {
    if l_nm < L_MIN_NM {
        return Err(err(field, format!("L = {l_nm} nm is below the minimum {L_MIN_NM} nm (0.13 um)")));
    }
    if l_nm > L_MAX_NM {
        return Err(err(field, format!("L = {l_nm} nm is above the model limit {L_MAX_NM} nm")));
    }
    check_grid(field, l_nm)
}

pub fn check_grid(field: &str, v_nm: i64) -> Result<(), ParamError> {
    if v_nm % GRID_NM != 0 {
        return Err(err(field, format!("{v_nm} nm is off the {GRID_NM} nm grid")));
    }
    Ok(())
}

/// Check a width per finger: model range and grid.
pub fn check_finger_width(field: &str, w_nm: i64) -> Result<(), ParamError> {
    if !(W_FINGER_MIN_NM..=W_FINGER_MAX_NM).contains(&w_nm) {
        return Err(err(
            field,
            format!("width per finger {w_nm} nm is outside {W_FINGER_MIN_NM}..{W_FINGER_MAX_NM} nm (0.15-10 um)"),
        ));
    }
    check_grid(field, w_nm)
}

/// Dotted name of the TOML key (or table) where a parse error starts, for the error message:
/// `lengths_nm.tail` for a key inside `[lengths_nm]`; for "missing field `x`" the missing key itself,
/// inside the table the error points at.
fn key_at(text: &str, pos: usize, message: &str) -> String {
    let start = text[..pos].rfind('\n').map(|i| i + 1).unwrap_or(0);
    let line = text[start..].lines().next().unwrap_or("").trim();
    // the table the position is in: the last header at or before the line
    let table = text[..start]
        .lines()
        .chain(std::iter::once(line))
        .map(str::trim)
        .filter(|l| l.starts_with('[') && !l.starts_with("[["))
        .last()
        .map(|l| l.trim_start_matches('[').split(']').next().unwrap_or("").trim().to_string());
    let join = |t: Option<String>, k: &str| match t {
        Some(t) if !t.is_empty() => format!("{t}.{k}"),
        _ => k.to_string(),
    };
    if let Some(missing) = message.strip_prefix("missing field `").and_then(|m| m.split('`').next()) {
        // serde points at the table that lacks the key (the whole document for a top-level key)
        let t = if pos == 0 && !line.starts_with('[') { None } else { table };
        return join(t, missing);
    }
    if line.starts_with('[') {
        return table.unwrap_or_default();
    }
    let key = line.split('=').next().unwrap_or(line).trim().trim_matches('"').to_string();
    join(table, &key)
}

/// The command-line flag that lets a `[faults]` table through (`nlcm check|generate|tile`).
pub const TEST_FAULTS_FLAG: &str = "--test-faults";

/// A `[faults]` table plants a fault on purpose (a guard ring left out, M5 halved, ...): the cell is a
/// test input of the suite (tests/cases/), never a product. Without `--test-faults` (which the Makefile
/// passes only for files under tests/cases/) a file that has one is refused, whatever the table holds.
/// Call after the file parsed (a file that does not parse is refused on its own error first).
pub fn check_test_faults(text: &str, allowed: bool) -> Result<(), ParamError> {
    if allowed {
        return Ok(());
    }
    let has = toml::from_str::<toml::Table>(text).map(|t| t.contains_key("faults")).unwrap_or(false);
    if has {
        return Err(err(
            "faults",
            format!(
                "a [faults] table plants a fault (a test input of tests/cases/, not a product); it is refused unless \
                 {TEST_FAULTS_FLAG} is given (the Makefile passes it for files under tests/cases/ only): remove the table"
            ),
        ));
    }
    Ok(())
}

/// The planted faults of a [`Faults`] table, one `key=value` each (for the mark every view carries).
impl Faults {
    pub fn describe(&self) -> Vec<String> {
        let mut v = Vec::new();
        if let Some(l) = self.layout {
            v.push(format!("layout={}", l.as_str()));
        }
        v
    }
}

impl LayoutFault {
    pub fn as_str(self) -> &'static str {
        match self {
            LayoutFault::CapNodeA => "cap_node_a",
            LayoutFault::CentroidOffset => "centroid_offset",
            LayoutFault::DummyMoved => "dummy_moved",
        }
    }
}

/// 1-based line of byte offset `pos` in `text`.
pub(crate) fn line_of(text: &str, pos: usize) -> usize {
    let pos = pos.min(text.len());
    text.as_bytes()[..pos].iter().filter(|&&b| b == b'\n').count() + 1
}

/// Deserialize one input file (variant, sizing, tile) with the error named as every other refusal: the
/// dotted TOML path of the key where it starts, under `prefix` (`sizing.` for a sizing file:
/// `sizing.devices.M3C.wf_nm`), and the reason with its line. A syntax error on a line that has no key
/// of its own (a truncated file, a stray character) names the key or table it follows.
pub fn parse_toml<T: serde::de::DeserializeOwned>(text: &str, prefix: &str) -> Result<T, ParamError> {
    toml::from_str(text).map_err(|e| {
        let Some(span) = e.span() else {
            let msg = e.message().lines().map(str::trim).filter(|l| !l.is_empty()).collect::<Vec<_>>().join("; ");
            return err(&format!("{prefix}<file>").replace(".<file>", ""), msg);
        };
        let mut pos = span.start.min(text.len());
        while !text.is_char_boundary(pos) {
            pos -= 1;
        }
        let line = line_of(text, pos);
        let msg = tidy(&e.message().lines().map(str::trim).filter(|l| !l.is_empty()).collect::<Vec<_>>().join("; "));
        let msg = if !msg.is_empty() {
            msg
        } else if pos >= text.len() {
            "the file ends in the middle of an item (is it complete?)".to_string()
        } else {
            let col = text[..pos].rsplit('\n').next().map_or(0, |l| l.chars().count()) + 1;
            format!("not valid TOML at column {col} (character {:?})", text[pos..].chars().next().unwrap_or(' '))
        };
        let mut key = key_at(text, pos, &msg);
        if key.is_empty() || key.chars().any(|c| c.is_whitespace() || c == '=' || c == '"' || c == '\'' || c == '#') {
            key = last_key_before(text, pos);
        }
        if key.is_empty() {
            // (an error before the first key, e.g. in the leading comment: the key it precedes)
            key = first_key_after(text, pos);
        }
        let field = match (prefix.trim_end_matches('.'), key.as_str()) {
            (p, "") if p.is_empty() => "<file>".to_string(),
            (p, "") => p.to_string(),
            ("", k) => k.to_string(),
            (p, k) => format!("{p}.{k}"),
        };
        err(&field, format!("{msg} (line {line})"))
    })
}

/// A parser's message made readable: a run of more than 20 digits (serde prints 1e308 in full) shortened
/// to its first digits and its length, and the whole at most 300 characters (a value of 20 000 characters
/// is quoted in it).
fn tidy(msg: &str) -> String {
    let mut out = String::new();
    let mut run = String::new();
    let flush = |run: &mut String, out: &mut String| {
        if run.len() > 20 {
            out.push_str(&format!("{}...({} digits)", &run[..8], run.len()));
        } else {
            out.push_str(run);
        }
        run.clear();
    };
    for c in msg.chars() {
        if c.is_ascii_digit() {
            run.push(c);
        } else {
            flush(&mut run, &mut out);
            out.push(c);
        }
    }
    flush(&mut run, &mut out);
    if out.chars().count() > 300 {
        out = out.chars().take(300).collect::<String>() + "...";
    }
    out
}

/// The dotted key of the first `key = value` line (or table header) after the line of byte `pos`; ""
/// if there is none.
fn first_key_after(text: &str, pos: usize) -> String {
    let rest = text[pos.min(text.len())..].split_once('\n').map_or("", |(_, r)| r);
    for l in rest.lines().map(str::trim) {
        if l.starts_with('[') && !l.starts_with("[[") {
            return l.trim_start_matches('[').split(']').next().unwrap_or("").trim().to_string();
        }
        if let Some((k, _)) = l.split_once('=') {
            let k = k.trim().trim_matches('"');
            if !k.is_empty() && !k.starts_with('#') {
                return k.to_string();
            }
        }
    }
    String::new()
}

/// The dotted key of the last `key = value` line (or table header) before byte `pos`, for an error on
/// a line of no key; "" if there is none.
fn last_key_before(text: &str, pos: usize) -> String {
    let start = text[..pos.min(text.len())].rfind('\n').map(|i| i + 1).unwrap_or(0);
    let mut table = String::new();
    let mut last = String::new();
    for l in text[..start].lines().map(str::trim) {
        if l.starts_with('[') && !l.starts_with("[[") {
            table = l.trim_start_matches('[').split(']').next().unwrap_or("").trim().to_string();
            last = table.clone();
        } else if let Some((k, _)) = l.split_once('=') {
            let k = k.trim().trim_matches('"');
            if !k.is_empty() && !k.starts_with('#') {
                last = if table.is_empty() { k.to_string() } else { format!("{table}.{k}") };
            }
        }
    }
    last
}

impl Params {
    pub fn from_toml(text: &str) -> Result<Params, ParamError> {
        let p: Params = parse_toml(text, "")?;
        p.validate()?;
        Ok(p)
    }

    pub fn validate(&self) -> Result<(), ParamError> {
        check_name(&self.name, "nlcm_ota_")?;
        check_supply(self.supply_mv)?;
        check_tail(self.tail_current_pa)?;
        // MT is bias_ratio fingers of MB's finger, and a device has at most 64 fingers.
        if !(1..=64).contains(&self.bias_ratio) {
            return Err(err("bias_ratio", format!("{} is outside 1..64 (MT is bias_ratio fingers of MB, at most 64)", self.bias_ratio)));
        }
        if !(self.mirror_ratio_k > 0.0) || !self.mirror_ratio_k.is_finite() {
            return Err(err("mirror_ratio_k", format!("K = {} must be > 0", self.mirror_ratio_k)));
        }
        // M5 is K times M3's fingers: K = 16 already needs 64 fingers with the smallest M3 (4 fingers).
        if self.mirror_ratio_k > K_MAX {
            return Err(err("mirror_ratio_k", format!("K = {} is above {K_MAX}", self.mirror_ratio_k)));
        }
        if let Some(x) = self.cascode_ratio_x {
            if !x.is_finite() || x <= 0.0 {
                return Err(err("cascode_ratio_x", format!("x = {x} must be > 0")));
            }
            // Below x = 1 (VDS3 < Vt ln 2 = 17.9 mV) the cascode is narrower than M3, M3 is deep in triode
            // and eq. 6's triode-edge model no longer holds. x = 1 itself stays reachable: it is the
            // specification's x = 1 fault (the test case tests/cases/variants/bench_x1.toml), where the hand analysis predicts the
            // right-half-plane pole at node A that the phase-margin row must catch.
            if x < X_MIN {
                return Err(err("cascode_ratio_x", format!("x = {x} is below {X_MIN}: M3C narrower than M3 puts M3 deep in triode, outside eq. 6")));
            }
            if x > X_MAX {
                return Err(err("cascode_ratio_x", format!("x = {x} is above {X_MAX}: {}", X_MAX_REASON)));
            }
        }
        match (self.topology, self.vds3_mv, self.cascode_ratio_x) {
            (_, Some(_), Some(_)) => {
                return Err(err(
                    "cascode_ratio_x",
                    "both vds3_mv and cascode_ratio_x are given; give exactly one (x sets VDS3 and VDS3 sets x, eq. 6)".into(),
                ))
            }
            (Topology::ClassAb, None, None) => {
                return Err(err("vds3_mv", "class_ab needs exactly one of vds3_mv or cascode_ratio_x".into()))
            }
            _ => {}
        }
        if let Some(v) = self.vds3_mv {
            // Lower limit: the hand analysis's Gm = gm1 K1eff (1 + gm3 ro3)/(gm3 ro3 - 1) (eq. 7) with
            // gm3 ro3 = (e^(VDS3/Vt) - 1)/n at the triode edge changes sign at VDS3 = Vt ln(1 + n), where
            // the pole at node A (eq. 9) crosses into the right half-plane. With n at most 1.6 for
            // sg13_lv_pmos in weak inversion (characterised: 1.23 at tt) that is 24.7 mV -> 25 mV.
            // nlcm_hand.py checks again with the measured n.
            if v < VDS3_MIN_MV {
                return Err(err(
                    "vds3_mv",
                    format!(
                        "{v} mV is below {VDS3_MIN_MV} mV: the hand analysis predicts a negative Gm below Vt ln(1 + n) \
                         (eq. 7: gm3 ro3 = (e^(VDS3/Vt) - 1)/n falls to 1, K1eff boost cancelled, pole at node A in the right half-plane; \
                         25 mV holds for n up to 1.6)"
                    ),
                ));
            }
            // Upper limit: x = e^(VDS3/Vt) - 1 reaches 32 at Vt ln 33 = 90.4 mV.
            if v > VDS3_MAX_MV {
                return Err(err(
                    "vds3_mv",
                    format!(
                        "{v} mV is above {VDS3_MAX_MV} mV: it gives x = e^(VDS3/Vt) - 1 = {:.1} > {X_MAX}; {}",
                        crate::hand::x_shared_well(v as f64 * 1e-3),
                        X_MAX_REASON
                    ),
                ));
            }
        }
        check_load_class(self.load_class_pf)?;
        let l = &self.lengths_nm;
        for (f, v) in [
            ("lengths_nm.input", l.input),
            ("lengths_nm.load", l.load),
            ("lengths_nm.cascode", l.cascode),
            ("lengths_nm.output", l.output),
            ("lengths_nm.out_mirror", l.out_mirror),
            ("lengths_nm.tail", l.tail),
        ] {
            check_length(f, v)?;
        }
        // The sink self-cascode's upper devices M7C/M8C are drawn at half lengths_nm.out_mirror (class AB).
        if self.topology == Topology::ClassAb && l.out_mirror < 2 * L_MIN_NM {
            return Err(err("lengths_nm.out_mirror", format!("{} nm is below {} nm: the self-cascode's upper devices M7C/M8C are drawn at half of it, and the minimum length is {L_MIN_NM} nm", l.out_mirror, 2 * L_MIN_NM)));
        }
        // eq. 6 assumes V_TH3 = V_TH3C: the cascode must share the load's channel length.
        if l.cascode != l.load {
            return Err(err("lengths_nm.cascode", format!("{} nm must equal lengths_nm.load = {} nm (eq. 6 assumes equal thresholds)", l.cascode, l.load)));
        }
        // Same for the mirror M3 -> M5 (K is a pure width ratio).
        if l.output != l.load {
            return Err(err("lengths_nm.output", format!("{} nm must equal lengths_nm.load = {} nm (K is a width ratio)", l.output, l.load)));
        }
        check_flavour(&self.flavour)?;
        self.check_geometry()
    }

    /// The devices the hand sizing will draw (crate::hand) must fit the model's finger range and the
    /// generator's finger count. A violation is reported on the user's field that sets that device
    /// (M1, M3: tail_current_pa; M3C: vds3_mv / cascode_ratio_x; M5, M6, M7, M7C, M8, M8C: mirror_ratio_k; MB: bias_ratio),
    /// with the limit of that field found for the other parameters as they are.
    fn check_geometry(&self) -> Result<(), ParamError> {
        for g in hand::geometry(self) {
            if !(g.too_narrow() || g.too_large()) {
                continue;
            }
            let f = FieldAxis::for_device(self, g.name);
            return Err(f.error(self, g));
        }
        Ok(())
    }

    /// Canonical text of every parameter the hand sizing reads (all but `faults`, which the generator
    /// applies on top of a sizing), one `key=value` line each in a fixed order; floats in Rust's
    /// shortest round-trip form (`{:?}`: 1.0, 0.1, 1e-5), absent options as `none`. Comments, spacing,
    /// key order and number spelling (1_000_000) of the TOML do not change it.
    pub fn canonical(&self) -> String {
        let opt_i = |v: Option<i64>| v.map(|v| v.to_string()).unwrap_or_else(|| "none".into());
        let opt_f = |v: Option<f64>| v.map(|v| format!("{v:?}")).unwrap_or_else(|| "none".into());
        let l = &self.lengths_nm;
        format!(
            "nlcm-params-v1\nname={}\ntopology={}\nsupply_mv={}\ntail_current_pa={}\nbias_ratio={}\n\
             mirror_ratio_k={:?}\nvds3_mv={}\ncascode_ratio_x={}\nload_class_pf={}\n\
             lengths_nm.input={}\nlengths_nm.load={}\nlengths_nm.cascode={}\nlengths_nm.output={}\n\
             lengths_nm.out_mirror={}\nlengths_nm.tail={}\nflavour.nmos={}\nflavour.pmos={}\n",
            self.name,
            self.topology.as_str(),
            self.supply_mv,
            self.tail_current_pa,
            self.bias_ratio,
            self.mirror_ratio_k,
            opt_i(self.vds3_mv),
            opt_f(self.cascode_ratio_x),
            self.load_class_pf,
            l.input,
            l.load,
            l.cascode,
            l.output,
            l.out_mirror,
            l.tail,
            self.flavour.nmos,
            self.flavour.pmos,
        )
    }

    /// Hash of [`Params::canonical`] recorded in the sizing file: `fnv1a64:<16 hex digits>`.
    pub fn params_hash(&self) -> String {
        format!("fnv1a64:{:016x}", fnv1a64(self.canonical().as_bytes()))
    }
}

/// FNV-1a, 64 bit (no hashing crate in Cargo.lock; this is a fingerprint against stale files, not a
/// security measure).
pub fn fnv1a64(bytes: &[u8]) -> u64 {
    let mut h: u64 = 0xcbf2_9ce4_8422_2325;
    for b in bytes {
        h ^= *b as u64;
        h = h.wrapping_mul(0x0000_0100_0000_01b3);
    }
    h
}

/// The user field that sets a device's width, its range and how to move it.
struct FieldAxis {
    field: &'static str,
    lo: f64,
    hi: f64,
    integer: bool,
    /// A larger value gives a wider device.
    widens_up: bool,
    /// Other fields that also set this device, for the message.
    others: &'static str,
}

impl FieldAxis {
    fn for_device(p: &Params, dev: &str) -> FieldAxis {
        let fa = |field, lo, hi, integer, widens_up, others| FieldAxis { field, lo, hi, integer, widens_up, others };
        match dev {
            "M1" => fa("tail_current_pa", TAIL_MIN_PA as f64, TAIL_MAX_PA as f64, true, true, "lengths_nm.input"),
            "M3" => fa("tail_current_pa", TAIL_MIN_PA as f64, TAIL_MAX_PA as f64, true, true, "lengths_nm.load"),
            "M3C" if p.cascode_ratio_x.is_some() => fa("cascode_ratio_x", X_MIN, X_MAX, false, true, "tail_current_pa or lengths_nm.load"),
            "M3C" => fa("vds3_mv", VDS3_MIN_MV as f64, VDS3_MAX_MV as f64, true, true, "tail_current_pa or lengths_nm.load"),
            "M5" | "M6" => fa("mirror_ratio_k", 1e-6, K_MAX, false, true, "tail_current_pa or lengths_nm.load"),
            "M7" | "M7C" | "M8" | "M8C" => fa("mirror_ratio_k", 1e-6, K_MAX, false, true, "tail_current_pa or lengths_nm.out_mirror"),
            _ => fa("bias_ratio", 1.0, 64.0, true, false, "tail_current_pa or lengths_nm.tail"),
        }
    }

    fn get(&self, p: &Params) -> f64 {
        match self.field {
            "tail_current_pa" => p.tail_current_pa as f64,
            "cascode_ratio_x" => p.cascode_ratio_x.unwrap_or(f64::NAN),
            "vds3_mv" => p.vds3_mv.map(|v| v as f64).unwrap_or(f64::NAN),
            "mirror_ratio_k" => p.mirror_ratio_k,
            _ => p.bias_ratio as f64,
        }
    }

    fn with(&self, p: &Params, v: f64) -> Params {
        let mut q = p.clone();
        match self.field {
            "tail_current_pa" => q.tail_current_pa = v as i64,
            "cascode_ratio_x" => q.cascode_ratio_x = Some(v),
            "vds3_mv" => q.vds3_mv = Some(v as i64),
            "mirror_ratio_k" => q.mirror_ratio_k = v,
            _ => q.bias_ratio = v as i64,
        }
        q
    }

    fn show(&self, v: f64) -> String {
        match self.field {
            "tail_current_pa" => format!("{} pA", v as i64),
            "vds3_mv" => format!("{} mV", v as i64),
            "cascode_ratio_x" => format!("x = {v}"),
            "mirror_ratio_k" => format!("K = {v}"),
            _ => format!("{}", v as i64),
        }
    }

    /// The value nearest to the present one at which the device no longer has the same fault
    /// (`narrow`: finger below the minimum; else too many fingers or a finger above the maximum), or
    /// None if no value in the field's range removes it. The fault is monotonic in the field.
    fn limit(&self, p: &Params, dev: &str, narrow: bool) -> Option<f64> {
        let bad = |v: f64| {
            let g = hand::geometry(&self.with(p, v)).into_iter().find(|g| g.name == dev).expect("device sized");
            if narrow {
                g.too_narrow()
            } else {
                g.too_large()
            }
        };
        let up = narrow == self.widens_up;
        let (mut a, mut b) = (self.get(p), if up { self.hi } else { self.lo });
        if bad(b) {
            return None;
        }
        if self.integer {
            while (b - a).abs() > 1.0 {
                let m = ((a + b) / 2.0).floor();
                let m = if m == a { a + (b - a).signum() } else { m };
                if bad(m) {
                    a = m
                } else {
                    b = m
                }
            }
            return Some(b);
        }
        for _ in 0..100 {
            let m = 0.5 * (a + b);
            if bad(m) {
                a = m
            } else {
                b = m
            }
        }
        // Three significant digits, rounded away from the faulty side so that the value itself works.
        // (K has a step where it stops being an integer, so step on until the rounded value works.)
        let scale = 10f64.powi(2 - b.abs().log10().floor() as i32);
        let mut r = if up { (b * scale).ceil() / scale } else { (b * scale).floor() / scale };
        for _ in 0..10 {
            if !bad(r) {
                return Some(r);
            }
            r = if up { ((r * scale).round() + 1.0) / scale } else { ((r * scale).round() - 1.0) / scale };
        }
        Some(b)
    }

    fn error(&self, p: &Params, g: hand::Geom) -> ParamError {
        let narrow = g.too_narrow();
        let what = if narrow {
            format!("below the {W_FINGER_MIN_NM} nm minimum finger width of the sg13_lv models")
        } else if g.ng > hand::NG_MAX {
            format!("more than the {} fingers a device may have", hand::NG_MAX)
        } else {
            format!("above the {W_FINGER_MAX_NM} nm maximum finger width of the sg13_lv models")
        };
        let up = narrow == self.widens_up;
        let limit = match self.limit(p, g.name, narrow) {
            Some(v) => format!(
                "`{}` must be {} {} with the other parameters as they are (or change {})",
                self.field,
                if up { "at least" } else { "at most" },
                self.show(v),
                self.others
            ),
            None => format!("no `{}` in its range fixes it: change {}", self.field, self.others),
        };
        err(
            self.field,
            format!(
                "{} gives {} {} finger(s) of {} nm, {what}; {limit}",
                self.show(self.get(p)),
                hand::describe(g.name),
                g.ng,
                g.wf_nm
            ),
        )
    }
}
