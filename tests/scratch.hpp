#pragma once

#include <filesystem>
#include <string>
#include <system_error>
#include <unistd.h>

namespace aglitch {

// A scratch folder of this test process under the system's temporary folder, removed when the process ends
class ScratchFolders {
public:
    explicit ScratchFolders(const std::string& suite)
        : root_(std::filesystem::temp_directory_path() / ("aglitch_" + suite + "_" + std::to_string(getpid())))
    {
    }

    ~ScratchFolders()
    {
        std::error_code ignored;
        std::filesystem::remove_all(root_, ignored);
    }

    std::filesystem::path operator()(const std::string& name) const
    {
        const std::filesystem::path folder = root_ / name;
        std::filesystem::remove_all(folder);
        std::filesystem::create_directories(folder);
        return folder;
    }

private:
    std::filesystem::path root_;
};

}
