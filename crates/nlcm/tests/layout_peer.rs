//! Peer devices: our MOS for a few (polarity, wf, L, ng), written as GDS for flow/peer_check.py
//! (`make layout-peer`), which draws the same devices with the kit's SG13_dev PCells and compares.
//! The dump is `#[ignore]`d (it needs NLCM_PEER_DIR); the area checks below always run.

use nlcm::design::Polarity;
use nlcm::layout::cell::{gds_of, peer_device};

/// (polarity, wf nm, L nm, ng) -- the kit PCell takes the total width w = wf * ng.
pub const CASES: [(Polarity, i64, i64, i64); 6] = [
    (Polarity::N, 2000, 1000, 1),
    (Polarity::N, 5000, 2000, 4),
    (Polarity::N, 500, 8000, 2),
    (Polarity::P, 2000, 500, 2),
    (Polarity::P, 5650, 1000, 3),
    (Polarity::N, 150, 130, 1),
];

fn name(c: &(Polarity, i64, i64, i64)) -> String {
    let p = if c.0 == Polarity::N { "nmos" } else { "pmos" };
    format!("OURS_{p}_w{}_l{}_ng{}", c.1 * c.3, c.2, c.3)
}

#[test]
fn peer_gate_area_is_exact() {
    for c in CASES {
        let (_, a) = peer_device(c.0, c.1, c.2, c.3);
        assert_eq!(a.gate_area, c.1 * c.2 * c.3, "{}", name(&c));
        // With a contact-wide finger the Activ equals the kit PCell's: 0.34 um ends, 0.38 um between gates.
        if c.1 >= 300 {
            let w = 2 * 340 + c.3 * c.2 + (c.3 - 1) * 380;
            assert_eq!(a.activ_area, w * c.1, "{}", name(&c));
        }
    }
}

#[test]
#[ignore]
fn dump_peer_devices() {
    let dir = std::env::var("NLCM_PEER_DIR").expect("NLCM_PEER_DIR");
    let cells: Vec<(String, nlcm::layout::Geom)> = CASES.iter().map(|c| (name(c), peer_device(c.0, c.1, c.2, c.3).0)).collect();
    std::fs::write(format!("{dir}/ours.gds"), gds_of(&cells)).unwrap();
    let list: String = CASES
        .iter()
        .map(|c| format!("{} {} {} {} {}\n", name(c), if c.0 == Polarity::N { "nmos" } else { "pmos" }, c.1 * c.3, c.2, c.3))
        .collect();
    std::fs::write(format!("{dir}/cases.txt"), list).unwrap();
}
