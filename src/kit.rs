//! Paths into the IHP sg13g2 kit under $PDK_ROOT.

use anyhow::{bail, Context, Result};
use std::ffi::OsStr;
use std::path::{Path, PathBuf};

pub const KIT: &str = "ihp-sg13g2";

#[derive(Debug, Clone)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// The kit below $PDK_ROOT; fails when the variable or the folder is missing, or when PDK
    /// names another kit.
    pub fn from_env() -> Result<Kit> {
        check_pdk(std::env::var_os("PDK").as_deref())?;
        let pdk_root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
        Kit::at(Path::new(&pdk_root))
    }

    pub fn at(pdk_root: &Path) -> Result<Kit> {
        let root = pdk_root.join(KIT);
        if !root.is_dir() {
            bail!("kit {} not found under {}", KIT, pdk_root.display());
        }
        Ok(Kit { root })
    }

    /// The kit's own spelling of a cell that its SPICE netlist names
    pub fn cell_name(&self, name: &str) -> Result<String> {
        let path = self.spice();
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read the kit SPICE netlist {}", path.display()))?;
        let found = text.lines().find_map(|line| {
            let mut words = line.split_whitespace();
            let keyword = words.next()?;
            let subckt = words.next()?;
            (keyword.eq_ignore_ascii_case(".subckt") && subckt.eq_ignore_ascii_case(name)).then(|| subckt.to_string())
        });
        match found {
            Some(spelled) => Ok(spelled),
            None => bail!("{name} is not a cell of the kit {KIT}: its SPICE netlist {} has no subcircuit of that name", path.display()),
        }
    }

    pub fn stdcell(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell")
    }

    pub fn gds(&self) -> PathBuf {
        self.stdcell().join("gds/sg13g2_stdcell.gds")
    }

    pub fn spice(&self) -> PathBuf {
        self.stdcell().join("spice/sg13g2_stdcell.spice")
    }

    pub fn lef(&self) -> PathBuf {
        self.stdcell().join("lef/sg13g2_stdcell.lef")
    }

    /// Kit Liberty of one PVT, for example "typ_1p20V_25C"
    pub fn liberty(&self, pvt: &str) -> PathBuf {
        self.stdcell().join(format!("lib/sg13g2_stdcell_{pvt}.lib"))
    }

    pub fn magicrc(&self) -> PathBuf {
        self.root.join("libs.tech/magic/ihp-sg13g2.magicrc")
    }

    pub fn magic_tech(&self) -> PathBuf {
        self.root.join("libs.tech/magic/ihp-sg13g2.tech")
    }

    /// The ITF stack for typical parasitics
    pub fn itf_typical(&self) -> PathBuf {
        self.root.join("libs.tech/parasitics/itf/sg13g2_typ.itf")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }

    pub fn ngspice_models(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models")
    }

    /// The MOS corner library, cornerMOSlv.lib
    pub fn mos_corner_lib(&self) -> PathBuf {
        self.ngspice_models().join("cornerMOSlv.lib")
    }

    pub fn osdi(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/osdi")
    }
}

/// PDK, when set, must name this kit, because a flow that sets it to another kit expects that
/// kit's results
pub fn check_pdk(value: Option<&OsStr>) -> Result<()> {
    match value {
        None => Ok(()),
        Some(named) if named == KIT => Ok(()),
        Some(named) => bail!("PDK is set to '{}', but necrun works with {KIT} only: unset PDK or set it to {KIT}", named.to_string_lossy()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pdk_unset_or_this_kit() {
        assert!(check_pdk(None).is_ok());
        assert!(check_pdk(Some(OsStr::new(KIT))).is_ok());
        for other in ["nokit", "", "IHP-SG13G2", "ihp-sg13g2 "] {
            let error = check_pdk(Some(OsStr::new(other))).unwrap_err().to_string();
            assert!(error.contains(&format!("PDK is set to '{other}'")), "{error}");
        }
    }

    #[test]
    fn cells_of_the_kit() {
        let kit = Kit::from_env().expect("the kit is needed for this test");
        assert_eq!(kit.cell_name("sg13g2_dfrbp_1").unwrap(), "sg13g2_dfrbp_1");
        assert_eq!(kit.cell_name("SG13G2_DLHQ_1").unwrap(), "sg13g2_dlhq_1");
        let error = kit.cell_name("sg13g2_nokit_1").unwrap_err().to_string();
        assert!(error.contains("sg13g2_nokit_1 is not a cell of the kit"), "{error}");
        assert!(kit.cell_name("sg13g2_dfrbp").is_err());
    }

    #[test]
    fn missing_kit_netlist_fails() {
        let kit = Kit { root: PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/nokit") };
        let error = kit.cell_name("sg13g2_dfrbp_1").unwrap_err().to_string();
        assert!(error.contains("cannot read the kit SPICE netlist"), "{error}");
    }
}
