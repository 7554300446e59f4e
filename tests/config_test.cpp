#include <fstream>

#include <gtest/gtest.h>

#include "cli/config.hpp"

namespace aglitch {

TEST(Config, ReadsTheProjectConfiguration)
{
    const Config config = load_config("config/aglitch.toml");
    EXPECT_EQ(config.kit.name, "ihp-sg13g2");
    EXPECT_EQ(config.cells.aggressor, "sg13g2_buf_8");
    EXPECT_DOUBLE_EQ(config.metal3.alpha_per_k, 3.5e-3);
    const std::vector<double> voltages = config.characterise.voltages(config.kit.vdd);
    EXPECT_NEAR(voltages.front(), -0.72, 1e-12);
    EXPECT_NEAR(voltages.back(), 1.92, 1e-12);
}

TEST(Config, MissingFileFails)
{
    EXPECT_THROW(load_config("tests/cases/no_such_config.toml"), ConfigError);
}

TEST(Config, GarbledFileFails)
{
    const std::filesystem::path file = std::filesystem::temp_directory_path() / "aglitch_garbled.toml";
    std::ofstream(file) << "[kit\nname = ihp-sg13g2\n";
    EXPECT_THROW(load_config(file), ConfigError);
    std::filesystem::remove(file);
}

}
